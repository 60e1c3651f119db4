* fan-out-of-4 chain of ${cell} at ${corner}
${models}
.include ${netlist}
.temp ${temperature}

vpwr VPWR 0 ${vdd}
vpb VPB 0 ${vdd}
vgnd VGND 0 0
vnb VNB 0 0
vin in 0 pwl(0 0 ${rise_start} 0 ${rise_end} ${vdd} ${fall_start} ${vdd} ${fall_end} 0)

* each stage drives four copies of the cell, whose own outputs carry four more
x1 in VGND VNB VPB VPWR a ${cell}
x2 a VGND VNB VPB VPWR b ${cell}
xa2 a VGND VNB VPB VPWR a2 ${cell}
xa3 a VGND VNB VPB VPWR a3 ${cell}
xa4 a VGND VNB VPB VPWR a4 ${cell}
x3 b VGND VNB VPB VPWR c ${cell}
xb2 b VGND VNB VPB VPWR b2 ${cell}
xb3 b VGND VNB VPB VPWR b3 ${cell}
xb4 b VGND VNB VPB VPWR b4 ${cell}
x4 c VGND VNB VPB VPWR d ${cell}
xc2 c VGND VNB VPB VPWR c2 ${cell}
xc3 c VGND VNB VPB VPWR c3 ${cell}
xc4 c VGND VNB VPB VPWR c4 ${cell}
cfan2 a2 0 ${fanout}
cfan3 a3 0 ${fanout}
cfan4 a4 0 ${fanout}
cfanb2 b2 0 ${fanout}
cfanb3 b3 0 ${fanout}
cfanb4 b4 0 ${fanout}
cfanc2 c2 0 ${fanout}
cfanc3 c3 0 ${fanout}
cfanc4 c4 0 ${fanout}
cfand d 0 ${fanout}

.tran ${step} ${stop} 0 ${step}
.meas tran rise_delay trig v(a) val=${input_fall} fall=1 targ v(b) val=${output_rise} rise=1
.meas tran fall_delay trig v(a) val=${input_rise} rise=1 targ v(b) val=${output_fall} fall=1
.end
