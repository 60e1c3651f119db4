echo "ibdel begin ${index}"
${alters}
alter cload ${load}
tran ${step} ${stop}
meas tran held find v(${output}) at=${first}
let target = held ${sign} ${change}
meas tran delay_1 trig v(${pin}) val=${in_level} ${in_edge}=1 targ v(${output}) val=$$&target ${out_edge}=LAST
meas tran slew_1 trig v(${output}) val=${out_from} ${out_edge}=LAST targ v(${output}) val=${out_to} ${out_edge}=LAST
echo "ibdel point ${index} $$&delay_1 $$&slew_1"
