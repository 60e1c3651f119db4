* ibdel path deck: ${path} at ${corner}
${models}
.include ${netlist}
.temp ${temperature}
.option ${options}

vpwr VPWR 0 ${vdd}
vpb VPB 0 ${vdd}
vgnd VGND 0 0
vnb VNB 0 0
vin ${input} 0 pwl(0 0 1 0)
xpath ${input} ${output} VGND VNB VPB VPWR ${path}

.control
set noaskquit
save v(${input}) v(${output})
${points}
quit
.endc
.end
