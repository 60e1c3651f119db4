echo "ibdel begin ${index}"
${alters}
alter cload ${load}
tran ${step} ${stop}
meas tran delay_1 trig v(${pin}) val=${in_rise} rise=1 targ v(${output}) val=${out_mid_1} ${out_edge_1}=1
meas tran slew_1 trig v(${output}) val=${out_from_1} ${out_edge_1}=1 targ v(${output}) val=${out_to_1} ${out_edge_1}=1
meas tran delay_2 trig v(${pin}) val=${in_fall} fall=1 targ v(${output}) val=${out_mid_2} td=${second} ${out_edge_2}=1
meas tran slew_2 trig v(${output}) val=${out_from_2} td=${second} ${out_edge_2}=1 targ v(${output}) val=${out_to_2} td=${second} ${out_edge_2}=1
echo "ibdel point ${index} $$&delay_1 $$&slew_1 $$&delay_2 $$&slew_2"
