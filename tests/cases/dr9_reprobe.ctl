* ==============================================================================
* dr9_reprobe.ctl
* The same die probed again after a search
* ==============================================================================

* Included after bisect.ctl: probes the first step's injection and both final ends again, with
* every step of the search between, and prints each read for the test to compare.
.control
setplot const
let again = vector(3)
let again[0] = -bracket_na
let again[1] = lo_na
let again[2] = hi_na
let k = 0
repeat 3
  let i_na = again[k]
  foreach src $injectors
    alter @$src[dc] = i_na * 1e-9
  end
  tran $&t_step $&t_stop 0 $&t_max uic
  meas tran v_again find v($readnode) at=$&t_read
  set v_again = "$&v_again"
  set tran_plot = $curplot
  setplot const
  destroy $tran_plot
  echo again i_na = $&i_na v_read = $v_again
  let k = k + 1
end
.endc
