* sky130_fd_sc_hd__dlxtp_1 extracted, with the output pull-down X3 narrowed from 0.65 to 0.55
.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
X0 VPWR D a_299_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X1 a_560_47# a_193_47# a_465_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0621 pd=0.705 as=0.066 ps=0.745 w=0.36 l=0.15
X2 VGND a_713_21# a_659_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0936 pd=1.24 as=0.0486 ps=0.63 w=0.36 l=0.15
X3 Q a_713_21# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.18525 pd=1.87 as=0.09262 ps=0.935 w=0.55 l=0.15
X4 a_465_47# a_299_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.066 pd=0.745 as=0.0567 ps=0.69 w=0.42 l=0.15
X5 VPWR GATE a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X6 a_659_47# a_27_47# a_560_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0486 pd=0.63 as=0.0621 ps=0.705 w=0.36 l=0.15
X7 VGND a_560_47# a_713_21# VNB sky130_fd_pr__nfet_01v8 ad=0.09262 pd=0.935 as=0.169 ps=1.82 w=0.65 l=0.15
X8 VPWR a_713_21# a_644_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=1.38 as=0.07245 ps=0.765 w=0.42 l=0.15
X9 a_193_47# a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X10 VPWR a_560_47# a_713_21# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1425 pd=1.285 as=0.26 ps=2.52 w=1 l=0.15
X11 a_193_47# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15
X12 Q a_713_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.285 pd=2.57 as=0.1425 ps=1.285 w=1 l=0.15
X13 VGND D a_299_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X14 a_644_413# a_193_47# a_560_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.07245 pd=0.765 as=0.0567 ps=0.69 w=0.42 l=0.15
X15 a_465_369# a_299_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.09575 pd=0.965 as=0.0864 ps=0.91 w=0.64 l=0.15
X16 a_560_47# a_27_47# a_465_369# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.09575 ps=0.965 w=0.42 l=0.15
X17 VGND GATE a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
C0 D VGND 0.01886f
C1 D VNB 0.09901f
C2 D VPB 0.06236f
C3 D VPWR 0.01651f
C4 D a_193_47# 0.03165f
C5 D a_27_47# 0.04452f
C6 D a_299_47# 0.22021f
C7 D a_560_47# 0
C8 GATE VGND 0.0189f
C9 GATE VNB 0.16172f
C10 GATE VPB 0.06983f
C11 GATE VPWR 0.01908f
C12 GATE a_193_47# 0.00174f
C13 GATE a_27_47# 0.19104f
C14 Q VGND 0.05376f
C15 Q VNB 0.08476f
C16 Q VPB 0.01178f
C17 Q VPWR 0.1012f
C18 Q a_193_47# 0
C19 Q a_27_47# 0
C20 Q a_560_47# 0.0019f
C21 Q a_713_21# 0.06181f
C22 VGND VNB 0.65219f
C23 VGND VPB 0.01436f
C24 VGND VPWR 0.06285f
C25 VGND a_193_47# 0.06868f
C26 VGND a_27_47# 0.17244f
C27 VGND a_299_47# 0.09042f
C28 VGND a_465_369# 0
C29 VGND a_465_47# 0.00835f
C30 VGND a_560_47# 0.12833f
C31 VGND a_644_413# 0
C32 VGND a_659_47# 0.00412f
C33 VGND a_713_21# 0.12697f
C34 VNB VPB 1.13634f
C35 VNB VPWR 0.50459f
C36 VNB a_193_47# 0.09798f
C37 VNB a_27_47# 0.26018f
C38 VNB a_299_47# 0.08925f
C39 VNB a_560_47# 0.12319f
C40 VNB a_713_21# 0.18574f
C41 VPB VPWR 0.14904f
C42 VPB a_193_47# 0.08665f
C43 VPB a_27_47# 0.18259f
C44 VPB a_299_47# 0.06215f
C45 VPB a_560_47# 0.06955f
C46 VPB a_713_21# 0.15603f
C47 VPWR a_193_47# 0.21736f
C48 VPWR a_27_47# 0.15408f
C49 VPWR a_299_47# 0.12882f
C50 VPWR a_465_369# 0.01358f
C51 VPWR a_465_47# 0
C52 VPWR a_560_47# 0.15617f
C53 VPWR a_644_413# 0.00309f
C54 VPWR a_659_47# 0
C55 VPWR a_713_21# 0.20719f
C56 a_193_47# a_27_47# 0.51763f
C57 a_193_47# a_299_47# 0.19124f
C58 a_193_47# a_465_369# 0.00497f
C59 a_193_47# a_560_47# 0.16306f
C60 a_193_47# a_644_413# 0
C61 a_193_47# a_713_21# 0.03769f
C62 a_27_47# a_299_47# 0.11501f
C63 a_27_47# a_465_369# 0.00232f
C64 a_27_47# a_465_47# 0.00277f
C65 a_27_47# a_560_47# 0.02793f
C66 a_27_47# a_713_21# 0.06097f
C67 a_299_47# a_465_369# 0
C68 a_299_47# a_465_47# 0.00142f
C69 a_299_47# a_560_47# 0.00648f
C70 a_299_47# a_659_47# 0
C71 a_465_369# a_560_47# 0.00273f
C72 a_465_47# a_560_47# 0.00206f
C73 a_560_47# a_644_413# 0.00813f
C74 a_560_47# a_659_47# 0.00444f
C75 a_560_47# a_713_21# 0.29594f
C76 a_659_47# a_713_21# 0
.ends
