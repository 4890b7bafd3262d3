* force_pufsa bench
* ==============================================================================
* force_pufsa.sp
* Forced outcomes, precharge hold and restore of TILE_PUFSA
* ==============================================================================

* signoff supplies the models, the corner, {vdd} and the extracted netlist of TILE_PUFSA (ports
* PRE_N CLK Q QB Y VPWR VGND). Every run is a first power-up from 0 V with uic.
.param t_power   = 1n
.param t_pre     = 2n
.param t_edge    = 50p
.param t_gap     = 5n
.param t_clk     = {t_pre + t_edge + t_gap}
.param t_eval    = 1n
.param t_hold    = 10n
.param t_read    = {t_clk + t_eval + t_hold + 0.5n}
.param t_off     = {t_read + 0.1n}
.param t_pre2    = {t_off + 0.1n}
.param t_restore = 1n
.param t_stop    = {t_pre2 + t_restore}
.param i_force   = 24u

* The forcing current is three times the offset sigma of 7847 nA at tt_025C_1v80 of the tile's
* schematic Monte Carlo in "Cases from the second review of the plan" (section 6), and five times
* its 4806 nA at ss_100C_1v60. It flows only while the cell evaluates, so that nothing integrates on
* the floating nodes of the gap, and then a tenth of it flows the other way for t_hold, which a
* latched node rides out and a node held by charge alone does not.
.csparam t_pre=t_pre t_edge=t_edge t_clk=t_clk t_eval=t_eval t_read=t_read
.csparam t_pre2=t_pre2 t_restore=t_restore t_stop=t_stop

* supply, precharge and clock
Vpwr vpwr 0 pwl(0 0 {t_power} {vdd})
Vpre pre_n 0 pwl(0 0 {t_pre} 0 {t_pre + t_edge} {vdd} {t_pre2} {vdd} {t_pre2 + t_edge} 0)
Vclk clk   0 pwl(0 0 {t_clk} 0 {t_clk + t_edge} {vdd} {t_off} {vdd} {t_off + t_edge} 0)
XT pre_n clk q qb y vpwr 0 TILE_PUFSA

* injection from QB into Q, in the sense of Vsign
Vsign sign  0 dc 1
Vshape shape 0 pwl(0 0 {t_clk} 0 {t_clk + 10p} 1 {t_clk + t_eval} 1 {t_clk + t_eval + 10p} -0.1
+ {t_clk + t_eval + t_hold} -0.1 {t_clk + t_eval + t_hold + 10p} 0)
Bforce qb q I = {i_force} * v(sign) * v(shape)

* split and lower output, for the resolve and restore delays
Bdq  dq  0 V = abs(v(q) - v(qb))
Blow low 0 V = min(v(q), v(qb))

.control
set num_threads=1

* Each tran starts a new plot, so figures pass from run to run as strings. A delay starts at -1
* and is printed only when its measure found it, so that a latch that never resolves or restores
* gives no figure and fails its row.

* ---- +Ioff: response 1, gap, energy and restore ------------------------------
tran 5p $&t_stop 0 5p uic
let supply = v(vpwr)[length(v(vpwr)) - 1]
let half = supply / 2
let split = 0.9 * supply
let full = 0.99 * supply
let t_gap0 = t_pre + t_edge
let t_eval1 = t_clk + t_eval
let t_rest1 = t_pre2 + t_restore
let q_plus = -1
let restore = -1
meas tran y_plus find v(y) at=$&t_read
meas tran q_plus trig v(clk) val=$&half rise=1 targ v(dq) val=$&split rise=1
meas tran restore trig v(pre_n) val=$&half fall=1 targ v(low) val=$&full rise=1 td=$&t_pre2
meas tran q_min min v(q) from=$&t_gap0 to=$&t_clk
meas tran qb_min min v(qb) from=$&t_gap0 to=$&t_clk
meas tran q_max max v(q) from=$&t_gap0 to=$&t_clk
meas tran qb_max max v(qb) from=$&t_gap0 to=$&t_clk
meas tran q_gap integ i(Vpwr) from=$&t_gap0 to=$&t_clk
meas tran q_eval integ i(Vpwr) from=$&t_clk to=$&t_eval1
meas tran q_rest integ i(Vpwr) from=$&t_pre2 to=$&t_rest1

let hold_min_frac = q_min / supply
if qb_min < q_min
  let hold_min_frac = qb_min / supply
end
let hold_max_frac = q_max / supply
if qb_max > q_max
  let hold_max_frac = qb_max / supply
end
let gap_supply_ua = -1e6 * q_gap / (t_clk - t_gap0)
let energy_fj = -1e15 * (q_eval + q_rest) * supply
let y_plus_frac = y_plus / supply
set s_supply = "$&supply"
set s_plus = "$&y_plus_frac"
set s_hold_min = "$&hold_min_frac"
set s_hold_max = "$&hold_max_frac"
set s_gap = "$&gap_supply_ua"
set s_energy = "$&energy_fj"
set s_plus_delay = "$&q_plus"
set s_restore = "$&restore"

* ---- -Ioff: response 0 and the delay of Y -----------------------------------
alter Vsign dc = -1
tran 5p $&t_stop 0 5p uic
let half = $s_supply / 2
let split = 0.9 * $s_supply
let q_minus = -1
let eval_delay = -1
meas tran y_minus find v(y) at=$&t_read
meas tran q_minus trig v(clk) val=$&half rise=1 targ v(dq) val=$&split rise=1
meas tran eval_delay trig v(clk) val=$&half rise=1 targ v(y) val=$&half fall=1 td=$&t_clk
let y_minus_frac = y_minus / $s_supply
set s_minus = "$&y_minus_frac"
set s_minus_delay = "$&q_minus"
set s_delay = "$&eval_delay"

* ---- Figures ------------------------------------------------------------------
let y_plus_frac = $s_plus
let y_minus_frac = $s_minus
let hold_min_frac = $s_hold_min
let hold_max_frac = $s_hold_max
let gap_supply_ua = $s_gap
let energy_fj = $s_energy
let forced_frac = y_plus_frac
if 1 - y_minus_frac < y_plus_frac
  let forced_frac = 1 - y_minus_frac
end
print forced_frac y_plus_frac y_minus_frac hold_min_frac hold_max_frac gap_supply_ua energy_fj

let resolve_plus_ps = 1e12 * $s_plus_delay
let resolve_minus_ps = 1e12 * $s_minus_delay
let eval_delay_ps = 1e12 * $s_delay
let restore_ps = 1e12 * $s_restore
if resolve_plus_ps > 0
  print resolve_plus_ps
end
if resolve_minus_ps > 0
  print resolve_minus_ps
end
if eval_delay_ps > 0
  print eval_delay_ps
end
if restore_ps > 0
  print restore_ps
end
.endc
.end
