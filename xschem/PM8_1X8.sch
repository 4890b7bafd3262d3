v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* PM8_1X8.sch
* One m=8 pfet, drawn as one row of eight
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 60 {lab=D}
N 20 60 100 60 {lab=D}
N -80 0 -20 0 {lab=G}
N 20 -30 20 -60 {lab=S}
N 20 -60 100 -60 {lab=S}
N 20 0 100 0 {lab=B}
C {devices/iopin.sym} 100 60 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -80 0 0 1 {name=p2 lab=G}
C {devices/iopin.sym} 100 -60 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 100 0 0 0 {name=p4 lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
