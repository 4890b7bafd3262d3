* cc_cell: a PUFCC-like cross-coupled inverter pair with an equalise transmission gate
* Included by cc_offset.sp and cc_resolve.sp, which set vdd, t_ramp, t_rel and t_edge.
* Inverters: nfet and pfet 2 x 0.42/0.15 each (two instances, one mismatch draw per finger).
* Equalise gate between q and qb: nfet (gate eq) and pfet (gate eqb), 4 x 0.42/0.15 each.
* First power-up: VPWR ramps from 0 with eq following it (gate closed); eq falls at t_rel.
* Injection: Ioff from qb into q (positive pushes q up); the deck alters it.

Vpwr vpwr 0 pwl(0 0 {t_ramp} {vdd})
Veq eq 0 pwl(0 0 {t_ramp} {vdd} {t_rel} {vdd} {t_rel + t_edge} 0)
Veqb eqb 0 pwl(0 0 {t_rel} 0 {t_rel + t_edge} {vdd})

* inverter driving q (input qb)
XN1A q qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1B q qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1A q qb vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1B q qb vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* inverter driving qb (input q)
XN2A qb q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2B qb q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2A qb q vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2B qb q vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* equalise transmission gate
XTN1 q eq qb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTN2 q eq qb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTN3 q eq qb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTN4 q eq qb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP1 q eqb qb vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTP2 q eqb qb vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTP3 q eqb qb vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTP4 q eqb qb vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

Ioff qb q dc 0
