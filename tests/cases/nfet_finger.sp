* nfet finger
* ==============================================================================
* nfet_finger.sp
* One nfet_01v8 finger at vgs = vds = 1.8 V
* ==============================================================================

* kit tt model
.lib @KIT_LIB@ tt
.temp 25

* bias and finger
Vd d 0 1.8
Vg g 0 1.8
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1

* i(Vd) is negative because Vd supplies the drain current.
.control
set num_threads=1
op
let finger_id_ua = -1e6 * i(Vd)
print finger_id_ua
.endc
.end
