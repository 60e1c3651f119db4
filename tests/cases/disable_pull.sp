* ${cell} disabled with ${resistance} ohm from Z to ${rail} V and A at ${data} V, at ${corner}
${models}
.include ${netlist}
.temp ${temperature}

vpwr VPWR 0 ${vdd}
vpb VPB 0 ${vdd}
vgnd VGND 0 0
vnb VNB 0 0
va A 0 ${data}
ven EN 0 pwl(0 ${vdd} ${start} ${vdd} ${end} 0)
vrail rail 0 ${rail}
xdut A EN VGND VNB VPB VPWR Z ${cell}
rpull Z rail ${resistance}
cload Z 0 ${load}

.control
tran ${step} ${stop} 0 ${step}
meas tran held find v(z) at=${start}
let target = held ${sign} ${change}
meas tran disable_delay trig v(en) val=${input_fall} fall=1 targ v(z) val=$$&target ${edge}=LAST

.endc
.end
