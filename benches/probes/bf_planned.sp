* planned butterfly offset
* ==============================================================================
* bf_planned.sp
* Planned PUFBF_X1, two non-inverting latches in a loop
* ==============================================================================

* kit, corner, vdd and seed (run.inc from run_probes.py)
.include run.inc

* timing and bisection
.param t_ramp=1n t_rel=2n t_edge=50p
.param t_read={t_rel + 3n} t_stop={t_rel + 3n + 10p}
.param bracket_na=20000 max_doublings=3 bisect_steps=16
.csparam vdd=vdd t_read=t_read t_stop=t_stop bracket_na=bracket_na
.csparam max_doublings=max_doublings bisect_steps=bisect_steps
.param t_step=5p t_max=5p
.csparam t_step=t_step t_max=t_max

* two-finger devices, 0.42/0.15
* Each finger is an instance of its own, so that it draws its own mismatch.
.subckt nf2 d g s b
XA d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt pf2 d g s b
XA d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XB d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* non-inverting latch, q = (d OR NOT pb) AND NOT c
* The transparent path is drawn with an active-low preset pb and a clear c.
.subckt latch_noninv d q pb c vpwr vgnd
* input inverter, x = NOT d
XNI x d vgnd vgnd nf2
XPI x d vpwr vpwr pf2

* AOI21, q = NOT((x AND pb) OR c)
XNA q x m vgnd nf2
XNB m pb vgnd vgnd nf2
XNC q c vgnd vgnd nf2
XPA n x vpwr vpwr pf2
XPB n pb vpwr vpwr pf2
XPC q c n vpwr pf2
.ends

* first power-up, latch 1 preset and latch 2 cleared until t_rel
* The loop starts at q1 = 1, q2 = 0. On release q1 falls through two series nfets (x1, pb1)
* while q2 rises through two series pfets (x2, c2), and the loop settles to q1 = q2 = 0 or 1.
Vpwr vpwr 0 pwl(0 0 {t_ramp} {vdd})
Vpb1 pb1 0 pwl(0 0 {t_rel} 0 {t_rel + t_edge} {vdd})
Vc2 c2 0 pwl(0 0 {t_ramp} {vdd} {t_rel} {vdd} {t_rel + t_edge} 0)
XL1 q2 q1 pb1 0 vpwr 0 latch_noninv
XL2 q1 q2 vpwr c2 vpwr 0 latch_noninv

* equal injections from VPWR into q1 and q2
Ioff1 vpwr q1 dc 0
Ioff2 vpwr q2 dc 0

* read q1 (1 for outcome 11)
.control
set num_threads=1
set readnode = q1
set injectors = ( ioff1 ioff2 )
.endc
.include bisect.ctl
.end
