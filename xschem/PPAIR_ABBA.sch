v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* PPAIR_ABBA.sch
* Two m=4 pfets A and B, common source
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 60 {lab=DA}
N 20 60 100 60 {lab=DA}
N -80 0 -20 0 {lab=GA}
N 20 -30 20 -60 {lab=S}
N 20 -60 100 -60 {lab=S}
N 20 0 100 0 {lab=B}
N 420 30 420 60 {lab=DB}
N 420 60 500 60 {lab=DB}
N 320 0 380 0 {lab=GB}
N 420 -30 420 -60 {lab=S}
N 420 -60 500 -60 {lab=S}
N 420 0 500 0 {lab=B}
C {devices/iopin.sym} 100 60 0 0 {name=p1 lab=DA}
C {devices/iopin.sym} -80 0 0 1 {name=p2 lab=GA}
C {devices/iopin.sym} 500 60 0 0 {name=p3 lab=DB}
C {devices/iopin.sym} 320 0 0 1 {name=p4 lab=GB}
C {devices/iopin.sym} 100 -60 0 0 {name=p5 lab=S}
C {devices/iopin.sym} 100 0 0 0 {name=p6 lab=B}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l1 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 500 0 0 1 {name=l2 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA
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
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MB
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
