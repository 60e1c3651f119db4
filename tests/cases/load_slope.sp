* step delays of ${cell} input ${pin} at ${corner} and two loads
${models}
.include ${netlist}
.temp ${temperature}

vpwr VPWR 0 ${vdd}
vpb VPB 0 ${vdd}
vgnd VGND 0 0
vnb VNB 0 0
${sides}
vlight in_light 0 pwl(0 0 ${rise_start} 0 ${rise_end} ${vdd} ${fall_start} ${vdd} ${fall_end} 0)
vheavy in_heavy 0 pwl(0 0 ${rise_start} 0 ${rise_end} ${vdd} ${fall_start} ${vdd} ${fall_end} 0)
xlight ${light_ports} ${cell}
xheavy ${heavy_ports} ${cell}
clight y_light 0 ${light}
cheavy y_heavy 0 ${heavy}

.tran ${step} ${stop} 0 ${step}
.meas tran light_fall trig v(in_light) val=${input_rise} rise=1 targ v(y_light) val=${output_fall} fall=1
.meas tran light_rise trig v(in_light) val=${input_fall} fall=1 targ v(y_light) val=${output_rise} rise=1
.meas tran heavy_fall trig v(in_heavy) val=${input_rise} rise=1 targ v(y_heavy) val=${output_fall} fall=1
.meas tran heavy_rise trig v(in_heavy) val=${input_fall} fall=1 targ v(y_heavy) val=${output_rise} rise=1
.end
