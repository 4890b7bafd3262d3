* force_pufsa_cell bench
* ==============================================================================
* force_pufsa_cell.sp
* Forced outcomes and gap current of the bare PUFSA_X1
* ==============================================================================

* signoff supplies the models, the corner, {vdd} and the extracted netlist of PUFSA_X1 (ports
* PRE_N CLK Q QB VPWR VGND). This is the netlist that toss/char characterises, so the outcome is
* read on Q itself, each output carrying 1 fF as in the characterisation. Every run is a first
* power-up from 0 V with uic.
.param t_power  = 1n
.param t_pre    = 2n
.param t_edge   = 50p
.param t_gap    = 5n
.param t_clk    = {t_pre + t_edge + t_gap}
.param t_eval   = 1n
.param t_hold   = 10n
.param t_read   = {t_clk + t_eval + t_hold + 0.5n}
.param t_stop   = {t_read + 0.1n}
.param i_force  = 24u
.param c_out    = 1f

* The timing and the forcing current are those of force_pufsa, and i_force changes with it.
.csparam t_pre=t_pre t_edge=t_edge t_clk=t_clk t_read=t_read t_stop=t_stop

Vpwr vpwr  0 pwl(0 0 {t_power} {vdd})
Vpre pre_n 0 pwl(0 0 {t_pre} 0 {t_pre + t_edge} {vdd})
Vclk clk   0 pwl(0 0 {t_clk} 0 {t_clk + t_edge} {vdd})
XP pre_n clk q qb vpwr 0 PUFSA_X1
Cq  q  0 {c_out}
Cqb qb 0 {c_out}

* injection from QB into Q, in the sense of Vsign
Vsign sign  0 dc 1
Vshape shape 0 pwl(0 0 {t_clk} 0 {t_clk + 10p} 1 {t_clk + t_eval} 1 {t_clk + t_eval + 10p} -0.1
+ {t_clk + t_eval + t_hold} -0.1 {t_clk + t_eval + t_hold + 10p} 0)
Bforce qb q I = {i_force} * v(sign) * v(shape)

.control
set num_threads=1

* ---- +Ioff: response 1 and the gap --------------------------------------------
tran 5p $&t_stop 0 5p uic
let supply = v(vpwr)[length(v(vpwr)) - 1]
let t_gap0 = t_pre + t_edge
meas tran q_plus find v(q) at=$&t_read
meas tran q_gap integ i(Vpwr) from=$&t_gap0 to=$&t_clk
let q_plus_frac = q_plus / supply
let cell_gap_supply_ua = -1e6 * q_gap / (t_clk - t_gap0)
set s_supply = "$&supply"
set s_plus = "$&q_plus_frac"
set s_gap = "$&cell_gap_supply_ua"

* ---- -Ioff: response 0 ----------------------------------------------------------
alter Vsign dc = -1
tran 5p $&t_stop 0 5p uic
meas tran q_minus find v(q) at=$&t_read
let q_minus_frac = q_minus / $s_supply

* ---- Figures ----------------------------------------------------------------------
let q_plus_frac = $s_plus
let cell_gap_supply_ua = $s_gap
let cell_forced_frac = q_plus_frac
if 1 - q_minus_frac < q_plus_frac
  let cell_forced_frac = 1 - q_minus_frac
end
print cell_forced_frac q_plus_frac q_minus_frac cell_gap_supply_ua
.endc
.end
