* linear bench
* ==============================================================================
* linear_bisect.sp
* Linear bench with a known flip for bisect.ctl
* ==============================================================================

* inputs as in cc_offset.sp
.param vdd=@VDD_V@
.param t_read=5n t_stop=10n
.param bracket_na=@BRACKET_NA@ max_doublings=@MAX_DOUBLINGS@ bisect_steps=@BISECT_STEPS@
.csparam vdd=vdd t_read=t_read t_stop=t_stop bracket_na=bracket_na
.csparam max_doublings=max_doublings bisect_steps=bisect_steps
.param t_step=1n t_max=1n
.csparam t_step=t_step t_max=t_max

* linear read-out, no kit models
* v(out) = Rload x (I0 + Ioff), or Rload x (I0 - Ioff) when Ioff is drawn out of out for a
* falling response. I0 places the vdd/2 crossing at the flip point.
Rload out 0 @R_OHM@
I0 0 out dc @I0_NA@n
Ioff @IOFF_FROM@ @IOFF_TO@ dc 0

* read v(out)
.control
set num_threads=1
set readnode = out
set injectors = ( ioff )
.endc
.include bisect.ctl
.end
