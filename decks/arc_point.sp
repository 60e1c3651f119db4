echo "ibdel begin ${index}"
${alters_1}
alter cload ${load}
tran ${step_1} ${stop_1}
meas tran delay_1 trig v(${pin}) val=${in_level_1} ${in_edge_1}=1 targ v(${output}) val=${out_mid_1} ${out_edge_1}=1
meas tran slew_1 trig v(${output}) val=${out_from_1} ${out_edge_1}=1 targ v(${output}) val=${out_to_1} ${out_edge_1}=1
set delay_1 = "$$&delay_1"
set slew_1 = "$$&slew_1"
${alters_2}
tran ${step_2} ${stop_2}
meas tran delay_2 trig v(${pin}) val=${in_level_2} ${in_edge_2}=1 targ v(${output}) val=${out_mid_2} ${out_edge_2}=1
meas tran slew_2 trig v(${output}) val=${out_from_2} ${out_edge_2}=1 targ v(${output}) val=${out_to_2} ${out_edge_2}=1
echo "ibdel point ${index} $$delay_1 $$slew_1 $$&delay_2 $$&slew_2"
