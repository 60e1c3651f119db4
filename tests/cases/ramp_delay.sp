* ramp delays of ${cell} input A at ${corner}
${models}
.include ${netlist}
.temp ${temperature}

vpwr VPWR 0 ${vdd}
vpb VPB 0 ${vdd}
vgnd VGND 0 0
vnb VNB 0 0
va A 0 pwl(0 0 ${rise_start} 0 ${rise_end} ${vdd} ${fall_start} ${vdd} ${fall_end} 0)
xdut ${ports} ${cell}
cload Y 0 ${load}

.tran ${step} ${stop} 0 ${step}
.meas tran fall_delay trig v(A) val=${input_rise} rise=1 targ v(Y) val=${output_fall} fall=1
.meas tran rise_delay trig v(A) val=${input_fall} fall=1 targ v(Y) val=${output_rise} rise=1
.end
