* ibdel arc deck: ${cell} at ${corner}
${models}
.include ${netlist}
.temp ${temperature}
.option ${options}

vpwr VPWR 0 ${vdd}
vpb VPB 0 ${vdd}
vgnd VGND 0 0
vnb VNB 0 0
${sources}
xdut ${ports} ${cell}
cload ${output} 0 1f

* conductance (S, as a voltage) from the output to a rail: the pre-set of an enable edge, the pull of a disable edge
vpull pull 0 pwl(0 0 1 0)
vrail rail 0 pwl(0 0 1 0)
bpull ${output} 0 i=v(pull)*(v(${output})-v(rail))

.control
set noaskquit
${saves}
${points}
quit
.endc
.end
