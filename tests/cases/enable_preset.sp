* ${cell} enabled by EN with A at ${data} V, Z held at ${rail} V by a switch released before the edge, at ${corner}
${models}
.include ${netlist}
.temp ${temperature}

vpwr VPWR 0 ${vdd}
vpb VPB 0 ${vdd}
vgnd VGND 0 0
vnb VNB 0 0
va A 0 ${data}
ven EN 0 pwl(0 0 ${start} 0 ${end} ${vdd})
vrail rail 0 ${rail}
vhold hold 0 pwl(0 1 ${release} 1 ${released} 0)
xdut A EN VGND VNB VPB VPWR Z ${cell}
shold Z rail hold 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1k roff=1e15
cload Z 0 ${load}

.control
tran ${step} ${stop} 0 ${step}
meas tran enable_delay trig v(en) val=${input_rise} rise=1 targ v(z) val=${output} ${edge}=1

.endc
.end
