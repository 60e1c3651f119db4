* ${cell}: ${pin} falls once, from the operating point or after a toggle, at ${corner}
${models}
.include ${netlist}
.temp ${temperature}

vpwr VPWR 0 ${vdd}
vpb VPB 0 ${vdd}
vgnd VGND 0 0
vnb VNB 0 0
vswitch ${pin} 0 pwl(${shape})
${sides}
xdut ${ports} ${cell}
cload ${output} 0 ${load}

.tran ${step} ${stop} 0 ${step}
.meas tran rise_delay trig v(${pin}) val=${input_fall} fall=1 targ v(${output}) val=${output_rise} rise=1
.meas tran rise_transition trig v(${output}) val=${slew_lower_rise} rise=1 targ v(${output}) val=${slew_upper_rise} rise=1
.end
