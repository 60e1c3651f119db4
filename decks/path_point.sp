echo "ibdel begin ${index}"
${alter}
tran ${step} ${stop}
meas tran delay trig v(${input}) val=${in_level} ${in_edge}=1 targ v(${output}) val=${out_mid} ${out_edge}=1
meas tran slew trig v(${output}) val=${out_from} ${out_edge}=1 targ v(${output}) val=${out_to} ${out_edge}=1
echo "ibdel point ${index} $$&delay $$&slew"
