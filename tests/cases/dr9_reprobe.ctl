* ==============================================================================
* dr9_reprobe.ctl
* The same die probed again after a search
* ==============================================================================

* Included after flip_search.ctl: reads the low end of the first bracket and both injections of the
* certifying pair again at the window, with every run of the search between, and prints each read
* for the test to compare.
.control
setplot const
let again = vector(3)
let again[0] = -bracket_na
let again[1] = pair_low_na
let again[2] = pair_high_na
let k = 0
repeat 3
  let i_na = again[k]
  foreach src $injectors
    alter @$src[dc] = i_na * 1e-9
  end
  let t_stop = t_read + t_step
  tran $&t_step $&t_stop 0 $&t_free uic
  meas tran v_again find v($readnode) at=$&t_read
  set v_again = "$&v_again"
  set tran_plot = $curplot
  setplot const
  destroy $tran_plot
  echo again i_na = $&i_na v_read = $v_again
  let k = k + 1
end
.endc
