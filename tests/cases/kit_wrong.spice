* nor2 devices under the nand2_1 name, so the switch-level function disagrees with the kit's Verilog

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y B mid VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
