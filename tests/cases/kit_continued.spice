* an inverter whose port list and device cards run on over continuation lines

.subckt kit_continued_inv A VGND VNB
+ VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8
+ w=650000u l=150000u
* a comment between cards
X1 Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
.ends
