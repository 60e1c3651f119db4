* input charge of ${cell} at ${corner}
${models}
.include ${netlist}
.temp ${temperature}
.option reltol=1e-4 abstol=1e-13 vntol=1e-6

vpwr VPWR 0 ${vdd}
vgnd VGND 0 0
vin A 0 pwl(0 0 ${start} 0 ${end} ${vdd})
xdut A VGND VGND VPWR VPWR Y ${cell}
cload Y 0 ${load}

.tran ${step} ${stop} 0 ${step}
.meas tran charge integ i(vin) from=0 to=${stop}
.end
