v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* TAPCAP.sch
* Taps of VPWR and VGND, no devices
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=VPWR}
C {devices/iopin.sym} -200 40 0 1 {name=p2 lab=VGND}
