* ${cell} with A switching and B held at ${level} V, at ${corner}
${models}
.include ${netlist}
.temp ${temperature}
.option ${options}

vpwr VPWR 0 ${vdd}
vpb VPB 0 ${vdd}
vgnd VGND 0 0
vnb VNB 0 0
va A 0 pwl(0 0 ${rise_start} 0 ${rise_end} ${vdd} ${fall_start} ${vdd} ${fall_end} 0)
vb B 0 ${level}
xdut ${ports} ${cell}
cload X 0 ${load}

.tran ${step} ${stop} 0 ${step}
.meas tran up_delay trig v(A) val=${input_rise} rise=1 targ v(X) val=${output_up} ${up_edge}=1
.meas tran down_delay trig v(A) val=${input_fall} fall=1 targ v(X) val=${output_down} td=${fall_start} ${down_edge}=1
.end
