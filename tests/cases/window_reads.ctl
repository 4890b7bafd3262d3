* ==============================================================================
* window_reads.ctl
* Reads of a bench's response at stated injections and times
* ==============================================================================

* Follows the bench's own control block. Each injection of INJECTIONS_NA gets one first power-up,
* read at each time of AFTER_RELEASE (from EQ's half swing), and prints every read.
.control
setplot const
let t_last = t_rel + t_edge / 2 + @LAST_AFTER@ + t_step
foreach injection @INJECTIONS_NA@
  let i_na = $injection
  foreach src $injectors
    alter @$src[dc] = i_na * 1e-9
  end
  tran $&t_step $&t_last 0 $&t_free uic
  foreach after @AFTER_RELEASE@
    let t_at = t_rel + t_edge / 2 + $after
    meas tran v_at find v($readnode) at=$&t_at
    echo late i_na = $injection after = $after v_read = $&v_at
  end
  set tran_plot = $curplot
  setplot const
  destroy $tran_plot
end
.endc
