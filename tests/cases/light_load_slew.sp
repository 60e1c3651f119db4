* ${cell}: A falls once from the operating point into ${load} F, the output's rise transition at ${corner}
${models}
.include ${netlist}
.temp ${temperature}

vpwr VPWR 0 ${vdd}
vpb VPB 0 ${vdd}
vgnd VGND 0 0
vnb VNB 0 0
va A 0 pwl(0 ${vdd} ${start} ${vdd} ${end} 0)
xdut ${ports} ${cell}
cload Y 0 ${load}

.tran ${step} ${stop} 0 ${step}
.meas tran rise_transition trig v(Y) val=${lower} rise=1 targ v(Y) val=${upper} rise=1
.end
