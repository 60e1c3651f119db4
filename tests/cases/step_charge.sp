* step charge of ${cell} input A through ${resistance} ohm at ${corner}
${models}
.include ${netlist}
.temp ${temperature}

vpwr VPWR 0 ${vdd}
vpb VPB 0 ${vdd}
vgnd VGND 0 0
vnb VNB 0 0
vstep drive 0 pwl(0 0 ${start} 0 ${end} ${vdd})
rdrive drive A ${resistance}
xdut ${ports} ${cell}
cload Y 0 ${load}

.tran ${step} ${stop} 0 ${step}
.meas tran charge_time trig at=${middle} targ v(A) val=${level} rise=1
.end
