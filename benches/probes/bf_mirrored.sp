* bf_mirrored: the suggested PUFBF_X1, two inverting transparent latches in a loop
* Each latch is the planned latch without its input inverter, i.e. its AOI21 output stage:
*   q = NOT((d AND pb) OR c)           (pb is the active-low preset, c the clear, tied low here)
* so q = NOT d when released. Both latches are preset (q1 = q2 = 1); on release both
* q1 and q2 fall through two series nfets (d, pb) and the loop settles to q1 = NOT q2.
* The outcomes q1 = 1, q2 = 0 and the reverse are mirror images of each other.
* Every transistor is 2 fingers of 0.42/0.15 (two instances, so each finger draws its own mismatch).
* Injection (as suggested): Ioff from q2 into q1; read q1 (1 = outcome q1 = 1, q2 = 0).
* run.inc, written by run_probes.py into the run folder, holds the models, corner, vdd and seed.

.include run.inc

.param t_ramp=1n t_rel=2n t_edge=50p
.param t_read={t_rel + 3n} t_stop={t_rel + 3n + 10p}
.param bracket_na=20000 max_doublings=3 bisect_steps=16
.csparam vdd=vdd t_read=t_read t_stop=t_stop bracket_na=bracket_na
.csparam max_doublings=max_doublings bisect_steps=bisect_steps
.param t_step=5p t_max=5p
.csparam t_step=t_step t_max=t_max

.subckt nf2 d g s b
XA d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt pf2 d g s b
XA d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XB d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* latch_inv: pins d q pb c vpwr vgnd
.subckt latch_inv d q pb c vpwr vgnd
XNA q d m vgnd nf2
XNB m pb vgnd vgnd nf2
XNC q c vgnd vgnd nf2
XPA n d vpwr vpwr pf2
XPB n pb vpwr vpwr pf2
XPC q c n vpwr pf2
.ends

* first power-up: VPWR ramps from 0; excite (pb low on both latches) holds until t_rel
Vpwr vpwr 0 pwl(0 0 {t_ramp} {vdd})
Vpb pb 0 pwl(0 0 {t_rel} 0 {t_rel + t_edge} {vdd})
XL1 q2 q1 pb 0 vpwr 0 latch_inv
XL2 q1 q2 pb 0 vpwr 0 latch_inv

Ioff q2 q1 dc 0

.control
set readnode = q1
set injectors = ( ioff )
.endc
.include bisect.ctl
.end
