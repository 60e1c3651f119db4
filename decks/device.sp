* ibdel device deck: ${flavour} at ${corner}
${models}
.include ${netlist}
.temp ${temperature}
.option ${options}

vpwr VPWR 0 ${vdd}
vgnd VGND 0 0

* each pfet source hangs from VPWR so that, as at the nfet, the current it delivers reads negative

* saturation current
vn_on n_on 0 ${vdd}
xn_on VPWR VGND VGND VPWR VPWR n_on ${nfet}
vp_on VPWR p_on ${vdd}
xp_on VGND VGND VGND VPWR VPWR p_on ${pfet}

* gate swing
vn_gate n_gate 0 pwl(0 0 ${start} 0 ${end} ${vdd})
xn_gate n_gate VGND VGND VPWR VPWR VGND ${nfet}
vp_gate VPWR p_gate pwl(0 0 ${start} 0 ${end} ${vdd})
xp_gate p_gate VGND VGND VPWR VPWR VPWR ${pfet}

* drain swing, gate off
vn_drain n_drain 0 pwl(0 0 ${start} 0 ${end} ${vdd})
xn_drain VGND VGND VGND VPWR VPWR n_drain ${nfet}
vp_drain VPWR p_drain pwl(0 0 ${start} 0 ${end} ${vdd})
xp_drain VPWR VGND VGND VPWR VPWR p_drain ${pfet}

* gate swing against a drain swinging the other way, as in a switching gate
vn_switch n_switch 0 pwl(0 0 ${start} 0 ${end} ${vdd})
vn_against n_against 0 pwl(0 ${vdd} ${start} ${vdd} ${end} 0)
xn_switch n_switch VGND VGND VPWR VPWR n_against ${nfet}
vp_switch VPWR p_switch pwl(0 0 ${start} 0 ${end} ${vdd})
vp_against VPWR p_against pwl(0 ${vdd} ${start} ${vdd} ${end} 0)
xp_switch p_switch VGND VGND VPWR VPWR p_against ${pfet}

.control
set noaskquit
tran ${step} ${stop} 0 ${step}
${points}
quit
.endc
.end
