* gap of the PUFSA tile probe
* ==============================================================================
* sa_gap.sp
* Injection through the gap of sa_cell.sp
* ==============================================================================

* timing as in sa_offset.sp
.include run.inc
.param t_ramp=1n t_pre=2n t_gap=5n t_edge=50p
.include sa_cell.sp

* q - qb just before CLK rises, and y once resolved
.control
set num_threads=1
alter @vioff[dc] = @IOFF_A@
tran 5p 10n 0 5p uic
let dq_mv = 1000 * (v(q) - v(qb))
meas tran dq_gap_mv find dq_mv at=7.04n
meas tran y_late find v(y) at=10n
echo figure dq_gap_mv = $&dq_gap_mv
echo figure y_late = $&y_late
.endc
.end
