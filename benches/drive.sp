* drive bench
* ==============================================================================
* drive.sp
* Delay and energy of EVDRV_X2, OBUF_X2 and buf_2
* ==============================================================================

* The models, the corner, {vdd} and the extracted netlists of the cells (the kit's buf_2 among
* them) are supplied by signoff. The input slew and the load are a point of the kit's Liberty
* table for buf_2, 53.13 ps 20-80 and 0.0125672 pF. The ramp is 88.55 ps from 0 to vdd, so 70.84 ps
* 10-90.
.param slew_ps  = 88.55
.param cload_ff = 12.5672

* input ramp, rise at 1 ns and fall at 3 ns
Va a 0 PULSE(0 {vdd} 1n {slew_ps * 1p} {slew_ps * 1p} {2n - slew_ps * 1p} 10n)

* one supply source for each cell
Vevdrv vpwr_evdrv 0 {vdd}
Vobuf  vpwr_obuf  0 {vdd}
Vbuf2  vpwr_buf2  0 {vdd}

* AB is held low, so only the A to Y arc switches. In the tile AB follows QB, whose replica
* stage then draws its own energy in the opposite direction. VPB of buf_2 is tied to its own
* supply, as the wells of our cells are, so that its well charge is counted too.
XEVDRV a y_evdrv vpwr_evdrv 0 EVDRV_X2
XOBUF  a 0 y_obuf vpwr_obuf 0 OBUF_X2
XBUF2  a 0 0 vpwr_buf2 vpwr_buf2 y_buf2 sky130_fd_sc_hd__buf_2

* equal loads
Cevdrv y_evdrv 0 {cload_ff * 1f}
Cobuf  y_obuf  0 {cload_ff * 1f}
Cbuf2  y_buf2  0 {cload_ff * 1f}

.control
set num_threads=1
tran 0.5p 5n

let supply = v(vpwr_evdrv)[0]
let half   = supply / 2

* ---- Delays, vdd/2 to vdd/2 --------------------------------------------------
meas tran evdrv_rise trig v(a) val=$&half rise=1 targ v(y_evdrv) val=$&half rise=1
meas tran evdrv_fall trig v(a) val=$&half fall=1 targ v(y_evdrv) val=$&half fall=1
meas tran obuf_rise  trig v(a) val=$&half rise=1 targ v(y_obuf)  val=$&half rise=1
meas tran obuf_fall  trig v(a) val=$&half fall=1 targ v(y_obuf)  val=$&half fall=1
meas tran buf2_rise  trig v(a) val=$&half rise=1 targ v(y_buf2)  val=$&half rise=1
meas tran buf2_fall  trig v(a) val=$&half fall=1 targ v(y_buf2)  val=$&half fall=1

* A failed measure leaves its vector undefined, so the let that reads it is an error and voids
* the run.
let evdrv_rise_ps = 1e12 * evdrv_rise
let evdrv_fall_ps = 1e12 * evdrv_fall
let obuf_rise_ps  = 1e12 * obuf_rise
let obuf_fall_ps  = 1e12 * obuf_fall
let buf2_rise_ps  = 1e12 * buf2_rise
let buf2_fall_ps  = 1e12 * buf2_fall

* ---- Energy of one rise and one fall -----------------------------------------
* Charge drawn from each cell's own supply from 0.9 ns to 4.9 ns, both edges settled. It holds
* the load's C vdd^2, which the supply delivers on the rise.
meas tran evdrv_charge integ i(Vevdrv) from=0.9n to=4.9n
meas tran obuf_charge  integ i(Vobuf)  from=0.9n to=4.9n
meas tran buf2_charge  integ i(Vbuf2)  from=0.9n to=4.9n

let evdrv_energy_fj = -1e15 * supply * evdrv_charge
let obuf_energy_fj  = -1e15 * supply * obuf_charge
let buf2_energy_fj  = -1e15 * supply * buf2_charge

print evdrv_rise_ps evdrv_fall_ps obuf_rise_ps obuf_fall_ps buf2_rise_ps buf2_fall_ps
print evdrv_energy_fj obuf_energy_fj buf2_energy_fj
.endc
.end
