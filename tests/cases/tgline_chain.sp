* ${cell} between two ${buffer} at ${corner}
${models}
.include ${buffer_netlist}
.include ${netlist}
.temp ${temperature}

vpwr VPWR 0 ${vdd}
vpb VPB 0 ${vdd}
vgnd VGND 0 0
vnb VNB 0 0
vin in 0 pwl(0 0 ${rise_start} 0 ${rise_end} ${vdd} ${fall_start} ${vdd} ${fall_end} 0)

* in, buffer, a, line, x, buffer, y
${drive}
${line}
${receive}
cload y 0 ${load}

.tran ${step} ${stop} 0 ${step}

* slew at the line's input
.meas tran rise_slew trig v(a) val=${rise_lower} rise=1 targ v(a) val=${rise_upper} rise=1
.meas tran fall_slew trig v(a) val=${fall_upper} fall=1 targ v(a) val=${fall_lower} fall=1

* line delay
.meas tran rise_delay trig v(a) val=${input_rise} rise=1 targ v(x) val=${output_rise} rise=1
.meas tran fall_delay trig v(a) val=${input_fall} fall=1 targ v(x) val=${output_fall} fall=1

* settled levels
.meas tran a_before find v(a) at=${rise_start}
.meas tran a_high find v(a) at=${fall_start}
.meas tran a_after find v(a) at=${stop}
.meas tran x_before find v(x) at=${rise_start}
.meas tran x_high find v(x) at=${fall_start}
.meas tran x_after find v(x) at=${stop}
.meas tran y_before find v(y) at=${rise_start}
.meas tran y_high find v(y) at=${fall_start}
.meas tran y_after find v(y) at=${stop}
.end
