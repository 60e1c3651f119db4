* ${cell} with ${pin} switching and ${side} held at ${level} V, at ${corner}
${models}
.include ${netlist}
.temp ${temperature}

vpwr VPWR 0 ${vdd}
vpb VPB 0 ${vdd}
vgnd VGND 0 0
vnb VNB 0 0
vswitch ${pin} 0 pwl(0 0 ${rise_start} 0 ${rise_end} ${vdd} ${fall_start} ${vdd} ${fall_end} 0)
vside ${side} 0 ${level}
xdut ${ports} ${cell}
cload ${output} 0 ${load}

.tran ${step} ${stop} 0 ${step}
.meas tran up_delay trig v(${pin}) val=${input_rise} rise=1 targ v(${output}) val=${output_up} ${up_edge}=1
.meas tran down_delay trig v(${pin}) val=${input_fall} fall=1 targ v(${output}) val=${output_down} ${down_edge}=1
.end
