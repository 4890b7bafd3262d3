* ==============================================================================
* obuf_x2_dummy.sp
* OBUF_X2 with a bare dummy gate on AB
* ==============================================================================

.subckt OBUF_X2_DUMMY A AB Y VPWR VGND

* live stages, as netlisted from xschem/OBUF_X2.sch
XMN1 n1 A VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP1 n1 A VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 m=1
XMN2 Y n1 VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.435 nf=1 m=3
XMP2 Y n1 VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.665 nf=1 m=3

* bare dummy gate on AB
* Drain and source are tied to the device's own rail, so AB sees gate capacitance with no
* switching node behind it and no Miller load.
XMN1B VGND AB VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP1B VPWR AB VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 m=1
.ends
