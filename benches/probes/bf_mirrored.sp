* mirrored butterfly offset
* ==============================================================================
* bf_mirrored.sp
* Suggested PUFBF_X1, two inverting latches in a loop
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

* inverting latch, q = NOT((d AND pb) OR c)
* This is the planned latch without its input inverter (its AOI21 stage), so q = NOT d once
* the active-low preset pb is released and the clear c is low.
.subckt latch_inv d q pb c vpwr vgnd
XNA q d m vgnd nf2
XNB m pb vgnd vgnd nf2
XNC q c vgnd vgnd nf2
XPA n d vpwr vpwr pf2
XPB n pb vpwr vpwr pf2
XPC q c n vpwr pf2
.ends

* first power-up, both latches preset until t_rel
* Both q1 and q2 start at 1 and fall alike through two series nfets (d, pb) on release. The loop
* settles to q1 = NOT q2, and its two outcomes are mirror images.
Vpwr vpwr 0 pwl(0 0 {t_ramp} {vdd})
Vpb pb 0 pwl(0 0 {t_rel} 0 {t_rel + t_edge} {vdd})
XL1 q2 q1 pb 0 vpwr 0 latch_inv
XL2 q1 q2 pb 0 vpwr 0 latch_inv

* injection from q2 into q1
Ioff q2 q1 dc 0

* read q1 (1 for q1 = 1, q2 = 0)
.control
set num_threads=1
set readnode = q1
set injectors = ( ioff )
.endc
.include bisect.ctl
.end
