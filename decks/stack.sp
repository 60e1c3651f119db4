* ibdel stack deck: ${flavour} at ${corner}
${models}
.include ${netlist}
.temp ${temperature}
.option ${options}

vpwr VPWR 0 ${vdd}
vgnd VGND 0 0

* n series devices of the unit width, gates at the rail, the top drain at VDD;
* each pfet source hangs from VPWR so that, as at the nfet, the current it delivers reads negative
${stacks}

* channel off with the drain at VDD, for the overlap
xn_off VGND VGND VGND VPWR VPWR VPWR ${nfet}
xp_off VPWR VGND VGND VPWR VPWR VGND ${pfet}

.control
set noaskquit
op
${points}
quit
.endc
.end
