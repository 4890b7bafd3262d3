* offset_pufcc bench
* ==============================================================================
* offset_pufcc.sp
* Offset of TILE_PUFCC by a certified secant search
* ==============================================================================

* The models, the corner, {vdd}, the sample's seed and the extracted netlist of TILE_PUFCC (ports
* EQ Q QB Y VPWR VGND) are supplied by signoff. Every run is a first power-up from 0 V with uic.

* Release comes at 10 ns, because at ss the input stages of OBUF_X2 settle for some ns and move
* the flip.
.param t_power = 1n
.param t_rel   = 10n
.param t_edge  = 50p
.param t_step  = 5p
.param t_max   = 5p
.param t_free  = 100p

* Minimum evaluation window of each CI corner, at or just past the one its Liberty header states
* (1.527 ns and 3.098 ns). The read that decides the flip comes that long after EQ's half swing, so
* that a weak bit has resolved.
.param window_tt = 1.53n
.param window_ss = 3.10n

* Growth of V(Q) - V(QB) after release. The late growth and the stop of an end are fractions of
* the window, because the latch regenerates more slowly at ss.
.param t_early0   = {t_rel + 200p}
.param t_early1   = {t_rel + 250p}
.param late0_frac = 0.2
.param late1_frac = 0.265
.param probe_frac = 0.33

* The bracket is a few sigma of the tile's offset at tt.
.param bracket_na     = 10000
.param max_doublings  = 2
.param max_probes     = 4
.param half_width_na  = 5
.param min_spacing_na = 20
.param late_step_na   = 200
.param settle_na      = 25
.param max_walks      = 6
.param early_frac     = 0.6
.param late_frac      = 0.2
.param resolved_frac  = 0.5
.csparam vdd=vdd t_rel=t_rel t_edge=t_edge t_step=t_step t_max=t_max t_free=t_free
.csparam t_early0=t_early0 t_early1=t_early1 late0_frac=late0_frac late1_frac=late1_frac
.csparam probe_frac=probe_frac
.csparam window_tt=window_tt window_ss=window_ss
.csparam bracket_na=bracket_na max_doublings=max_doublings max_probes=max_probes
.csparam half_width_na=half_width_na min_spacing_na=min_spacing_na late_step_na=late_step_na
.csparam settle_na=settle_na max_walks=max_walks
.csparam early_frac=early_frac late_frac=late_frac resolved_frac=resolved_frac

* KLU solves the tile in half the time of SPARSE, to the same printed digits.
.option klu

* supply and equalise
Vpwr vpwr 0 pwl(0 0 {t_power} {vdd})
Veq  eq   0 pwl(0 0 {t_power} {vdd} {t_rel} {vdd} {t_rel + t_edge} 0)
XT eq q qb y vpwr 0 TILE_PUFCC

* injection from QB into Q, only from release on; flip_search.ctl sets its size on Vioff
Vioff   ioff   0 dc 0
Vwindow window 0 pwl(0 0 {t_rel} 0 {t_rel + 10p} 1)
Binj qb q I = v(ioff) * v(window)
Esplit split 0 q qb 1

* Step control. A tran has one largest step, t_free, so that the long equalise costs few steps.
* From just before release an XSPICE triangle of 200 GHz (1 / t_max) sets a breakpoint every 5 ps,
* which holds the steps after release to t_max; flip_search.ctl fails a run whose steps exceed it.
* Note that ngspice lowers trtol from 7 to 1 for the whole run once an XSPICE device is present.
Vrate rate 0 pwl(0 0 {t_rel - 20p} 0 {t_rel - 10p} 1)
Apace rate pace pace_wave
.model pace_wave triangle(cntl_array=[0 1] freq_array=[1e9 200e9] out_low=0 out_high=1)
Rpace pace 0 1k

.control
set num_threads=1
set readnode = y
set splitnode = split
set injectors = ( vioff )

* window of this corner, and the times of the search
let t_window = 0
if $temp = 25
  if vdd = 1.8
    let t_window = window_tt
  end
end
if $temp = 100
  if vdd = 1.6
    let t_window = window_ss
  end
end
if t_window = 0
  echo offset bench: no evaluation window at $temp C and $&vdd V
  quit 1
end
let t_read = t_rel + t_edge / 2 + t_window
let t_late0 = t_rel + late0_frac * t_window
let t_late1 = t_rel + late1_frac * t_window
let t_probe = t_rel + probe_frac * t_window
.endc
.include $ROOT/benches/flip_search.ctl
.end
