* trip currents
* ==============================================================================
* trip_currents.sp
* Latch A's nfet current at the trip point, two sizes
* ==============================================================================

* TILE_PUFCC held equalised at tt: Q and QB sit at the trip point. Two copies of latch A's nfet,
* with its schematic parameters, carry their current at vgs = vds = v(q).
.lib @LIB@ tt
.temp 25
.param vdd=1.8
.include @NETLIST@

Vpwr vpwr 0 {vdd}
Veq  eq   0 {vdd}
XT eq q qb y vpwr 0 TILE_PUFCC

* trip point
Etrip trip 0 q 0 1
Vnow trip d_now 0
Vwide trip d_wide 0
@NFET_NOW@
@NFET_WIDE@

.control
set num_threads=1
op
let trip_v = v(q)
let qb_v = v(qb)
let i_now_na = 1e9 * i(Vnow)
let i_wide_na = 1e9 * i(Vwide)
print trip_v
print qb_v
print i_now_na
print i_wide_na
.endc
.end
