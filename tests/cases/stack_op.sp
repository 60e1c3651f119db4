* one and two series ${device} at ${corner}, gates on, top drain at VDD
${models}
.temp ${temperature}

vg g 0 ${gate}
vb b 0 ${bulk}
v1 d1 0 ${drain}
x1 d1 g s b sky130_fd_pr__${device} w=${width} l=${length}
v2 d2 0 ${drain}
x2a d2 g m b sky130_fd_pr__${device} w=${width} l=${length}
x2b m g s b sky130_fd_pr__${device} w=${width} l=${length}
vs s 0 ${source}

.control
op
print i(v1) i(v2)
.endc
.end
