v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* PUFSA_X1.sch
* Clocked sense-amplifier bit cell with precharge
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=PRE_N}
C {devices/iopin.sym} -200 40 0 1 {name=p2 lab=CLK}
C {devices/iopin.sym} -200 80 0 1 {name=p3 lab=Q}
C {devices/iopin.sym} -200 120 0 1 {name=p4 lab=QB}
C {devices/iopin.sym} -200 160 0 1 {name=p5 lab=VPWR}
C {devices/iopin.sym} -200 200 0 1 {name=p6 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA
L=0.15
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPA
L=0.15
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNB
L=0.15
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPB
L=0.15
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPRA
L=0.15
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPRB
L=0.15
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MT
L=0.15
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MDNA
L=0.15
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MDPA
L=0.15
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l33 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l34 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l35 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l36 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MDNB
L=0.15
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l37 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l38 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l39 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l40 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MDPB
L=0.15
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l41 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l42 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l43 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l44 sig_type=std_logic lab=VPWR}
