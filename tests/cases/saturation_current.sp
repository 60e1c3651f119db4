* saturation current of ${device} at ${corner}
${models}
.temp ${temperature}

vs s 0 ${source}
vg g 0 ${gate}
vd d 0 ${drain}
xdut d g s s sky130_fd_pr__${device} w=${width} l=${length}

.control
op
print i(vd)
.endc
.end
