* sky130_fd_sc_hd__inv_2 extracted by Magic from sky130_fd_sc_hd__inv_2.mag
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
C0 A VGND 0.0686f
C1 A VNB 0.19622f
C2 A VPB 0.07418f
C3 A VPWR 0.07032f
C4 A Y 0.08939f
C5 VGND VNB 0.26392f
C6 VGND VPB 0.00649f
C7 VGND VPWR 0.04227f
C8 VGND Y 0.1547f
C9 VNB VPB 0.33898f
C10 VNB VPWR 0.24114f
C11 VNB Y 0.03316f
C12 VPB VPWR 0.05694f
C13 VPB Y 0.0061f
C14 VPWR Y 0.20921f
.ends
