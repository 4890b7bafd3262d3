* bf_planned: the planned PUFBF_X1, two non-inverting transparent latches in a loop
* Each latch is drawn as its transparent path with preset and clear:
*   x = NOT d                          (inverter)
*   q = NOT((x AND pb) OR c)           (AOI21; pb is the active-low preset, c the clear)
* so q = (d OR NOT pb) AND NOT c. Latch 1 (d1 = q2) is preset, latch 2 (d2 = q1) is cleared:
* q1 = 1, q2 = 0. On release q1 falls through the two series nfets (x1, pb1) while
* q2 rises through the two series pfets (x2, c2); the loop settles to q1 = q2 = 0 or 1.
* Every transistor is 2 fingers of 0.42/0.15 (two instances, so each finger draws its own mismatch).
* Injection (as planned): equal currents Ioff from VPWR into q1 and into q2; read q1 (1 = outcome 11).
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

* latch_noninv: pins d q pb c vpwr vgnd
.subckt latch_noninv d q pb c vpwr vgnd
XNI x d vgnd vgnd nf2
XPI x d vpwr vpwr pf2
XNA q x m vgnd nf2
XNB m pb vgnd vgnd nf2
XNC q c vgnd vgnd nf2
XPA n x vpwr vpwr pf2
XPB n pb vpwr vpwr pf2
XPC q c n vpwr pf2
.ends

* first power-up: VPWR ramps from 0; excite (pb1 low, c2 high) holds until t_rel
Vpwr vpwr 0 pwl(0 0 {t_ramp} {vdd})
Vpb1 pb1 0 pwl(0 0 {t_rel} 0 {t_rel + t_edge} {vdd})
Vc2 c2 0 pwl(0 0 {t_ramp} {vdd} {t_rel} {vdd} {t_rel + t_edge} 0)
XL1 q2 q1 pb1 0 vpwr 0 latch_noninv
XL2 q1 q2 vpwr c2 vpwr 0 latch_noninv

Ioff1 vpwr q1 dc 0
Ioff2 vpwr q2 dc 0

.control
set readnode = q1
set injectors = ( ioff1 ioff2 )
.endc
.include bisect.ctl
.end
