* synthetic die
* ==============================================================================
* synthetic_die.sp
* A die of known flip for flip_search.ctl
* ==============================================================================

.temp 25
.param vdd=@VDD_V@
.param t_rel=1n t_edge=50p t_step=5p t_max=5p t_free=@T_FREE@
.param t_early0={@T_EARLY0@} t_early1={@T_EARLY1@}
.param bracket_na=@BRACKET_NA@ max_doublings=@MAX_DOUBLINGS@ max_probes=@MAX_PROBES@ max_walks=@MAX_WALKS@
.param half_width_na=@HALF_WIDTH_NA@ min_spacing_na=20 late_step_na=200 settle_na=25
.param early_frac=0.6 late_frac=0.2 resolved_frac=0.5
.csparam vdd=vdd t_rel=t_rel t_step=t_step t_max=t_max t_free=t_free
.csparam t_early0=t_early0 t_early1=t_early1
.csparam bracket_na=bracket_na max_doublings=max_doublings max_probes=max_probes max_walks=max_walks
.csparam half_width_na=half_width_na min_spacing_na=min_spacing_na late_step_na=late_step_na
.csparam settle_na=settle_na early_frac=early_frac late_frac=late_frac resolved_frac=resolved_frac

* split: a pair that regenerates with time constant TAU from a hang, in proportion to the
* injection past its growth zero, and saturates at the rails
Vioff ioff 0 dc 0
Bsplit split 0 V = @HANG_V@ + vdd * tanh(@GAIN_V_NA@ * (v(ioff) * 1e9 - @ZERO_NA@)
+ * (exp(max(time - t_rel, 0) / @TAU@) - 1) / vdd)

* read-out at the window: high above the die's flip, or below it for a falling response
By y 0 V = (@SENSE@ * (v(ioff) * 1e9 - @FLIP_NA@) > 0) ? vdd : 0

.control
set num_threads=1
set readnode = y
set splitnode = split
set injectors = ( @INJECTOR@ )
let t_late0 = @T_LATE0@
let t_late1 = @T_LATE1@
let t_probe = @T_PROBE@
let t_read = @T_READ@
.endc
.include flip_search.ctl
.end
