* one ibdel_svt__nand4_1 stage in write_path_spice's form, in ${in_mark} to out ${out_mark}
.include "models.sp"
.include "replay.subckt"
.tran 1e-13 ${stop}

.print tran v(in) v(u1/A) v(u1/Y) v(out)

**************
* Input source
**************

v1 in 0 pwl(
+0.000e+00 ${before}
+${ramp} ${after}
+${stop} ${after}
+)

*****************
* Stage instances
*****************

xstage1 in u1/A stage1
xstage2 u1/A u1/Y out stage2

***************
* Stage subckts
***************

.subckt stage1 in u1/A
* Net in
R1 in u1/A 8.929e+00
C1 in 0 4.237e-16
C2 u1/A 0 4.237e-16
.ends

.subckt stage2 u1/A u1/Y out
* Gate u1 A -> Y
xu1 u1/A u1/B u1/C u1/D u1/VGND u1/VNB u1/VPB u1/VPWR u1/Y ibdel_svt__nand4_1
v1 u1/B 0 ${vdd}
v2 u1/C 0 ${vdd}
v3 u1/D 0 ${vdd}
v4 u1/VGND 0 0.000
v5 u1/VNB 0 0.000
v6 u1/VPB 0 ${vdd}
v7 u1/VPWR 0 ${vdd}

* Load pins
* Net out
R1 u1/Y out 8.929e+00
C1 out 0 ${load}
C2 u1/Y 0 4.237e-16
.ends

.end
