* offset_pufcc bench
* ==============================================================================
* offset_pufcc.sp
* Offset of TILE_PUFCC by bisection on the injection
* ==============================================================================

* The models, the corner, {vdd}, the sample's seed and the extracted netlist of TILE_PUFCC (ports
* EQ Q QB Y VPWR VGND) are supplied by signoff. Every step is a first power-up from 0 V with uic.
.param t_rel   = 2n
.param t_edge  = 50p
.param t_read  = {t_rel + 1n}
.param t_stop  = {t_read + 10p}
.param t_step  = 5p
.param t_max   = 5p

* The bracket is a few sigma of the schematic probe's 3676 nA, and twelve steps leave 4.9 nA
* without a doubling and 19.5 nA after the last allowed one.
.param bracket_na    = 10000
.param max_doublings = 2
.param bisect_steps  = 12
.csparam vdd=vdd t_read=t_read t_stop=t_stop t_step=t_step t_max=t_max
.csparam bracket_na=bracket_na max_doublings=max_doublings bisect_steps=bisect_steps

* supply and equalise
Vpwr vpwr 0 pwl(0 0 1n {vdd})
Veq  eq   0 pwl(0 0 1n {vdd} {t_rel} {vdd} {t_rel + t_edge} 0)
XT eq q qb y vpwr 0 TILE_PUFCC

* injection from QB into Q, only from release to the read; bisect.ctl sets its size on Vioff
Vioff   ioff   0 dc 0
Vwindow window 0 pwl(0 0 {t_rel} 0 {t_rel + 10p} 1)
Binj qb q I = v(ioff) * v(window)

* read Y against vdd/2
.control
set num_threads=1
set readnode = y
set injectors = ( vioff )
.endc
.include $ROOT/benches/probes/bisect.ctl
.end
