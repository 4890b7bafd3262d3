v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* TIE.sch
* Tie-high and tie-low through one device each
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=HI}
C {devices/iopin.sym} -200 40 0 1 {name=p2 lab=LO}
C {devices/iopin.sym} -200 80 0 1 {name=p3 lab=VPWR}
C {devices/iopin.sym} -200 120 0 1 {name=p4 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VGND}
