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

.control
set noaskquit
${points}
quit
.endc
.end
