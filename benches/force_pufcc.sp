* force_pufcc bench
* ==============================================================================
* force_pufcc.sp
* Forced outcomes and equalise of TILE_PUFCC at power-up
* ==============================================================================

* The models, the corner, {vdd} and the extracted netlist of TILE_PUFCC (ports EQ Q QB Y VPWR
* VGND) are supplied by signoff. Every run is a first power-up from 0 V with uic.
.param t_rel    = 3n
.param t_edge   = 50p
.param t_eval   = 1n
.param t_hold   = 10n
.param t_read   = {t_rel + t_eval + t_hold + 0.5n}
.param t_stop   = {t_read + 0.1n}
.param i_force  = 11u
.param i_eq     = 1u

* The forcing current is three times the offset sigma of 3676 nA of the schematic probe in "Cases
* from the second review of the plan" (case 2). It flows only while the cell evaluates, and then
* a tenth of it flows the other way for t_hold, which a latched node rides out and a node held by
* charge alone does not.
.csparam t_rel=t_rel t_eval=t_eval t_read=t_read t_stop=t_stop i_eq=i_eq

* supply and equalise
Vpwr vpwr 0 pwl(0 0 1n {vdd})
Veq  eq   0 pwl(0 0 1n {vdd} {t_rel} {vdd} {t_rel + t_edge} 0)
XT eq q qb y vpwr 0 TILE_PUFCC

* injection from QB into Q, in the sense of Vsign
Vsign sign  0 dc 1
Vshape shape 0 pwl(0 0 {t_rel} 0 {t_rel + 10p} 1 {t_rel + t_eval} 1 {t_rel + t_eval + 10p} -0.1
+ {t_rel + t_eval + t_hold} -0.1 {t_rel + t_eval + t_hold + 10p} 0)
Bforce qb q I = {i_force} * v(sign) * v(shape)
Ieq qb q dc 0

* difference of the bit's outputs, for the resolve delay
Bdq dq 0 V = abs(v(q) - v(qb))

.control
set num_threads=1
* Figures are carried from run to run as strings, since each tran starts a new plot. A delay is
* preset to -1 and printed only if its measure found it, so that a cell that never resolves still
* gives forced_frac, which then fails its row.

* ---- +Ioff: response 1, delays and energy ------------------------------------
tran 5p $&t_stop 0 5p uic
let supply = v(vpwr)[length(v(vpwr)) - 1]
let half = supply / 2
let split = 0.9 * supply
let t_e0 = t_rel - 1e-9
let t_e1 = t_rel + t_eval
let eval_delay = -1
let q_plus = -1
meas tran y_plus find v(y) at=$&t_read
meas tran eval_delay trig v(eq) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran q_plus trig v(eq) val=$&half fall=1 targ v(dq) val=$&split rise=1
meas tran q_eval integ i(Vpwr) from=$&t_e0 to=$&t_e1
meas tran q_equal integ i(Vpwr) from=$&t_e0 to=$&t_rel
let y_plus_frac = y_plus / supply
let energy_fj = -1e15 * q_eval * supply
let eq_current_ua = -1e6 * q_equal / 1e-9
set s_supply = "$&supply"
set s_plus = "$&y_plus_frac"
set s_energy = "$&energy_fj"
set s_current = "$&eq_current_ua"
set s_delay = "$&eval_delay"
set s_plus_delay = "$&q_plus"

* ---- -Ioff: response 0 ---------------------------------------------------------
alter Vsign dc = -1
tran 5p $&t_stop 0 5p uic
let half = $s_supply / 2
let split = 0.9 * $s_supply
let q_minus = -1
meas tran y_minus find v(y) at=$&t_read
meas tran q_minus trig v(eq) val=$&half fall=1 targ v(dq) val=$&split rise=1
let y_minus_frac = y_minus / $s_supply
set s_minus = "$&y_minus_frac"
set s_minus_delay = "$&q_minus"

* ---- 1 uA through equalise -------------------------------------------------------
alter Vsign dc = 0
alter Ieq dc = $&i_eq
tran 5p $&t_rel 0 5p uic
let t_end = t_rel - 1e-11
meas tran q_end find v(q) at=$&t_end
meas tran qb_end find v(qb) at=$&t_end
let eq_diff_mv = 1e3 * abs(q_end - qb_end)

* ---- Figures ---------------------------------------------------------------------
let y_plus_frac = $s_plus
let y_minus_frac = $s_minus
let energy_fj = $s_energy
let eq_current_ua = $s_current
let forced_frac = y_plus_frac
if 1 - y_minus_frac < y_plus_frac
  let forced_frac = 1 - y_minus_frac
end
print forced_frac y_plus_frac y_minus_frac eq_diff_mv energy_fj eq_current_ua

let eval_delay_ps = 1e12 * $s_delay
let resolve_plus_ps = 1e12 * $s_plus_delay
let resolve_minus_ps = 1e12 * $s_minus_delay
if eval_delay_ps > 0
  print eval_delay_ps
end
if resolve_plus_ps > 0
  print resolve_plus_ps
end
if resolve_minus_ps > 0
  print resolve_minus_ps
end
.endc
.end
