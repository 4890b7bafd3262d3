* PUFCC-like pair delay
* ==============================================================================
* cc_resolve.sp
* Evaluation delay of the PUFCC-like pair against offset
* ==============================================================================

* kit, corner, vdd and sigma_na (run.inc from run_probes.py)
.include run.inc

* timing and thresholds
.param t_ramp=1n t_rel=2n t_edge=50p
.param t_stop={t_rel + 5n} t_step=1p t_max=1p
.param v_half={vdd / 2} v_90={0.9 * vdd}
.csparam t_rel=t_rel t_stop=t_stop t_step=t_step t_max=t_max v_half=v_half v_90=v_90 sigma_na=sigma_na

.include cc_cell.sp

* differential output
Bdq dq 0 v=abs(v(q) - v(qb))

.control
set num_threads=1
* one power-up per injection, in sigma_na
foreach k_sigma 3 0.3 0.03 0.003
  alter @ioff[dc] = $k_sigma * sigma_na * 1e-9
  tran $&t_step $&t_stop 0 $&t_max uic

  * eq falling through vdd/2 to dq at 0.9 vdd
  meas tran delay_s trig v(eq) val=$&v_half fall=1 targ v(dq) val=$&v_90 rise=1

  * dq just before eq falls
  meas tran dq_rel find v(dq) at=$&t_rel

  let delay_ps = 1e12 * delay_s
  let dq_rel_mv = 1e3 * dq_rel
  echo figure k_sigma = $k_sigma delay_ps = $&delay_ps
  echo figure k_sigma = $k_sigma dq_rel_mv = $&dq_rel_mv

  * regeneration time constant, 10 mV to 100 mV over ln(10)
  * It is read only when dq starts below 10 mV, because otherwise the 10 mV crossing is missing
  * and its measure fails.
  if dq_rel lt 0.01
    meas tran t10_s when v(dq)=0.01 rise=1 from=$&t_rel
    meas tran t100_s when v(dq)=0.1 rise=1 from=$&t_rel
    let tau_wave_ps = 1e12 * (t100_s - t10_s) / ln(10)
    echo figure k_sigma = $k_sigma tau_wave_ps = $&tau_wave_ps
  end

  * free the tran plot
  set tran_plot = $curplot
  setplot const
  destroy $tran_plot
end
.endc
.end
