* pufsa_arc second simulation
* ==============================================================================
* pufsa_arc.sp
* CLK rising to Q of PUFSA_X1 at one offset
* ==============================================================================

* Filled in by tests/test_puf_arcs.py: {lib}, {process}, {temp}, {vdd}, {netlist}, {t_clk_high},
* {load_ff}, {offset_na}, {steps}, {t_read}, {t_read_stop} and the thresholds. The flip point is
* found on the sign of V(Q) - V(QB), read late, and the bit is then run at the flip point less the
* offset, so that Q loses and falls.
.lib {lib} {process}
.temp {temp}
.param vdd={vdd}
.include {netlist}

Vpwr  vpwr  0 pwl(0 0 1n {vdd})
Vpre  pren  0 pwl(0 0 1.5n 0 1.58333n {vdd})
Vclk  clkin 0 pwl(0 0 2n 0 {t_clk_high}n {vdd})
XS pren clkin q qb vpwr 0 PUFSA_X1
Cq  q  0 {load_ff}f
Cqb qb 0 {load_ff}f
Vgate gate 0 pwl(0 0 2n 0 2.01n 1)
Vi i 0 dc 0
Binj qb q I = 1n * v(i) * v(gate)

* The residual offset moves Q by some nV in the first 100 ps, far below the default vntol and
* abstol, and with them the outcome near the flip point follows rounding, not the injection.
.option reltol=1e-5 vntol=1e-10 abstol=1e-16

.control
set num_threads=1
set numdgt=12
setplot const
let lo = -10000
let hi = 10000
repeat {steps}
  let mid = (lo + hi) / 2
  alter Vi dc = mid
  tran 2p {t_read_stop}n 0 2p uic
  meas tran q_read find v(q) at={t_read}n
  meas tran qb_read find v(qb) at={t_read}n
  let split = q_read - qb_read
  set s_split = "$&split"
  set s_plot = $curplot
  setplot const
  destroy $s_plot
  if $s_split > 0
    let hi = mid
  else
    let lo = mid
  end
end
let flip = (lo + hi) / 2
echo arc: flip_na = $&flip

let inject = flip - {offset_na}
alter Vi dc = inject
tran 2p {t_read_stop}n 0 2p uic
meas tran q_fall trig v(clkin) val={half} rise=1 targ v(q) val={low} fall=last
meas tran q_part trig v(q) val={near} fall=last targ v(q) val={low} fall=last
meas tran qb_low min v(qb) from=2n to={t_read}n
meas tran qb_end find v(qb) at={t_read}n
let q_slew = q_part * 4
echo arc: q_fall_ns = $&q_fall
echo arc: q_slew_ns = $&q_slew
echo arc: qb_low_v = $&qb_low
echo arc: qb_end_v = $&qb_end
.endc
.end
