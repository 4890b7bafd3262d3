* OBUF_X2 replica on the PUFCC-like pair
* ==============================================================================
* dr20_replica.sp
* PUFCC-like pair offset into OBUF_X2, replica on AB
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

.include cc_cell.sp

* output buffer from the netlist, 5 fF on Y
* run_probes.py copies OBUF_X2.spice in from build/netlist.
.include OBUF_X2.spice
XOBUF q qb y vpwr 0 OBUF_X2
Cload y 0 5f

* read q after eq falls
.control
set num_threads=1
set readnode = q
set injectors = ( ioff )
.endc
.include bisect.ctl
.end
