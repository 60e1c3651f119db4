* oxide and overlap parameters of ${device} at ${corner}
${models}
.temp ${temperature}

vg g 0 0
xdut 0 g 0 0 sky130_fd_pr__${device} w=${width} l=${length}

.control
op
showmod m.xdut.msky130_fd_pr__${device} : ${parameters}
.endc
.end
