* sky130_fd_sc_hd__inv_2 with each pair of fingers written as one device of twice the width
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3e+06u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=2e+06u l=150000u
.ends
