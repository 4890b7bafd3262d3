* pufsa_hold outcome of TILE_PUFSA with CLK low
* ==============================================================================
* pufsa_hold.sp
* Evaluated outcome of TILE_PUFSA while CLK stays low
* ==============================================================================

* Filled in by tests/test_pufsa_hold.py: {lib}, {process}, {temp}, {vdd}, {tile}, {evdrv}, {kit},
* the times {pre_ns}, {edge_ns}, {gap_ns}, {high_ns}, {low_ns} and {again_ns}, and {reads}.
* PRE_N and CLK come through a kit buf_2 and an EVDRV_X2 each, as in the routed block, and Y
* drives the D pin of a kit sdfrtp_1. The injection forces RESPONSE 0.
.lib {lib} {process}
.temp {temp}
.param vdd={vdd}
.include {tile}
.include {evdrv}
.include {kit}

.param t_power = 1n
.param t_pre   = {pre_ns}n
.param t_edge  = {edge_ns}n
.param t_gap   = {gap_ns}n
.param t_clk   = {t_pre + t_edge + t_gap}
.param t_eval  = 1n
.param t_high  = {high_ns}n
.param t_fall  = {t_clk + t_high}
.param t_stop  = {t_fall + {low_ns}n}
.param t_again = {t_fall + {again_ns}n}
.param t_check = {t_again + t_high}
.param t_stop2 = {t_check + 0.1n}
.param i_force = 24u
.csparam t_fall=t_fall t_stop=t_stop t_check=t_check t_stop2=t_stop2

* supply, precharge and clock; Vagain adds a second CLK rise in the second run
Vpwr   vpwr   0 pwl(0 0 {t_power} {vdd})
Vpre   pre_in 0 pwl(0 0 {t_pre} 0 {t_pre + t_edge} {vdd})
Vclk1  clk1   0 pwl(0 0 {t_clk} 0 {t_clk + t_edge} {vdd} {t_fall} {vdd} {t_fall + t_edge} 0)
Vclk2  clk2   0 pwl(0 0 {t_again} 0 {t_again + t_edge} {vdd})
Vagain again  0 dc 0
Bclk   clk_in 0 V = v(clk1) + v(again) * v(clk2)

* drivers, tile and capture flop (CLK low, reset off, scan off)
XBP pre_in 0 0 vpwr vpwr pre_buf sky130_fd_sc_hd__buf_2
XDP pre_buf pre_n vpwr 0 EVDRV_X2
XBC clk_in 0 0 vpwr vpwr clk_buf sky130_fd_sc_hd__buf_2
XDC clk_buf clk vpwr 0 EVDRV_X2
XT  pre_n clk q qb y vpwr 0 TILE_PUFSA
XF  0 y vpwr 0 0 0 0 vpwr vpwr capture sky130_fd_sc_hd__sdfrtp_1

* 24 uA from Q into QB for the 1 ns of evaluation, then a tenth of it the other way, all scaled
* by CLK at the tile so that nothing flows while CLK is low
Vshape shape 0 pwl(0 0 {t_clk} 0 {t_clk + 10p} 1 {t_clk + t_eval} 1 {t_clk + t_eval + 10p} -0.1)
Bforce q qb I = {i_force} * v(shape) * max(v(clk), 0) / {vdd}

* With the trapezoidal rule and 1 ns steps, the driven CLK settles 20 mV below VGND for hundreds
* of ns and the loss comes 80 ns early at ff_125C_1v62; Gear agrees with 0.1 ns trapezoidal steps.
* Gear's long steps can also hold an unforced latch at its balance point, so every evaluation here
* starts from the 24 uA split or from a held outcome.
.option method=gear

.control
set num_threads=1
set numdgt=8

* ---- CLK low after one evaluation ---------------------------------------------
tran 5p $&t_stop 0 1n uic
let supply = v(vpwr)[length(v(vpwr)) - 1]
let half = supply / 2
set s_supply = "$&supply"
echo "hold: supply_v = $&supply"
* A read that finds nothing prints -10 V, past the rails, so that no earlier value stands in.
foreach read {reads}
  let t_read = t_fall + $read * 1e-9
  let y_at = -10
  let q_at = -10
  meas tran y_at find v(y) at=$&t_read
  meas tran q_at find v(q) at=$&t_read
  let y_frac = y_at / supply
  let q_frac = q_at / supply
  echo "hold: y_$read = $&y_frac"
  echo "hold: q_$read = $&q_frac"
end
let lost = -1
meas tran lost when v(y)=$&half rise=1 td=$&t_fall
if lost > 0
  let lost_ns = (lost - t_fall) * 1e9
  echo "hold: lost_ns = $&lost_ns"
end

* ---- CLK rising again, without a precharge ------------------------------------
alter Vagain dc = 1
tran 5p $&t_stop2 0 1n uic
let y_again = -10
let q_again = -10
let clk_again = -10
meas tran y_again find v(y) at=$&t_check
meas tran q_again find v(q) at=$&t_check
meas tran clk_again find v(clk) at=$&t_check
let y_frac = y_again / $s_supply
let q_frac = q_again / $s_supply
let clk_frac = clk_again / $s_supply
echo "hold: y_again = $&y_frac"
echo "hold: q_again = $&q_frac"
echo "hold: clk_again = $&clk_frac"
.endc
.end
