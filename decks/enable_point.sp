echo "ibdel begin ${index}"
${alters}
alter cload ${load}
tran ${step} ${stop}
meas tran delay_1 trig v(${pin}) val=${in_level} ${in_edge}=1 targ v(${output}) val=${out_mid} ${out_edge}=1
meas tran slew_1 trig v(${output}) val=${out_from} ${out_edge}=1 targ v(${output}) val=${out_to} ${out_edge}=1
echo "ibdel point ${index} $$&delay_1 $$&slew_1"
