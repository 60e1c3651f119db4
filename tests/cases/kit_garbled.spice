* broken device cards, each in a subckt of its own

.subckt kit_missing_net A VGND VNB VPB VPWR Y
Xnonet Y A VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt kit_no_width A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xnowidth Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=150000u
.ends

.subckt kit_bad_number A VGND VNB VPB VPWR Y
Xnumber Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650x l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
