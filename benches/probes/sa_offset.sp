* PUFSA tile offset
* ==============================================================================
* sa_offset.sp
* Offset of the TILE_PUFSA schematic by bisection on Ioff
* ==============================================================================

* kit, corner, vdd and seed (run.inc from run_probes.py)
.include run.inc

* timing
.param t_ramp=1n t_pre=2n t_gap=5n t_edge=50p
.param t_clk_half={t_pre + t_edge + t_gap + t_edge / 2}
.param t_read={t_clk_half + 3n} t_stop={t_read + 10p}
.param t_step=5p t_max=5p
.csparam vdd=vdd t_read=t_read t_stop=t_stop t_step=t_step t_max=t_max t_clk_half=t_clk_half

* bisection
.param bracket_na=20000 max_doublings=3 bisect_steps=16
.csparam bracket_na=bracket_na max_doublings=max_doublings bisect_steps=bisect_steps

.include sa_cell.sp

* read y, through OBUF_X2, 3 ns after CLK's half swing
.control
set num_threads=1
set readnode = y
set injectors = ( vioff )
.endc
.include bisect.ctl

* resolve at the two ends of the last bracket
* Each end lies within the resolution of the die's balance, so it resolves about as slowly as any
* read of this die can. run_probes.py refuses a die whose ends resolve after the read.
.control
setplot const
if found = 1
  let read_ps = (t_read - t_clk_half) * 1e12
  echo read_ps = $&read_ps
  foreach end 0 1
    setplot const
    let i_na = lo_na + $end * (hi_na - lo_na)
    alter @vioff[dc] = i_na * 1e-9
    tran $&t_step $&t_stop 0 $&t_max uic
    let split = 0.9 * vdd
    let half = vdd / 2
    let dq = abs(v(q) - v(qb))
    meas tran t_resolve trig v(clk) val=$&half rise=1 targ dq val=$&split rise=1
    let resolve_ps = t_resolve * 1e12
    echo resolve i_na = $&i_na resolve_ps = $&resolve_ps
    set tran_plot = $curplot
    setplot const
    destroy $tran_plot
  end
end
.endc
.end
