* Test cells in the hdll CDL's form, written for the converter's tests: an inverter drawn as one device of two
* fingers, one drawn as two parallel devices, and a bad card of each kind the converter must refuse.

.SUBCKT sky130_fd_sc_hdll__fingers A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=1.3 l=0.15 mult=1 nf=2 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=2.0 l=0.18 mult=1 nf=2 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS sky130_fd_sc_hdll__fingers
.SUBCKT sky130_fd_sc_hdll__parallel A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
MMIN2 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28
.ENDS sky130_fd_sc_hdll__parallel
.SUBCKT sky130_fd_sc_hdll__diode A VGND VNB
dI7 VNB A ndiode m=1 area=0.4347 pj=2.64
.ENDS sky130_fd_sc_hdll__diode
.SUBCKT sky130_fd_sc_hdll__unit A VGND VNB Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65u l=0.15 mult=1
.ENDS sky130_fd_sc_hdll__unit
.SUBCKT sky130_fd_sc_hdll__nowidth A VGND VNB Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 l=0.15 mult=1
.ENDS sky130_fd_sc_hdll__nowidth
.SUBCKT sky130_fd_sc_hdll__narrow A VGND VNB Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.30 l=0.15 mult=1
.ENDS sky130_fd_sc_hdll__narrow
.SUBCKT sky130_fd_sc_hdll__unknown A VGND VNB Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 ad=0.1
.ENDS sky130_fd_sc_hdll__unknown
.SUBCKT sky130_fd_sc_hdll__model A VGND VNB Y
MMIN1 Y A VGND VNB nfet_g5v0d10v5 m=1 w=0.65 l=0.5 mult=1
.ENDS sky130_fd_sc_hdll__model
.SUBCKT sky130_fd_sc_hdll__fraction A VGND VNB Y
MMIN1 Y A VGND VNB nfet_01v8 m=1.5 w=0.65 l=0.15 mult=1
.ENDS sky130_fd_sc_hdll__fraction
.SUBCKT sky130_fd_sc_hdll__twice A VGND VNB Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 w=0.42 l=0.15 mult=1
.ENDS sky130_fd_sc_hdll__twice
.SUBCKT sky130_fd_sc_hdll__nets A VGND VNB Y
MMIN1 Y A VGND nfet_01v8
.ENDS sky130_fd_sc_hdll__nets
