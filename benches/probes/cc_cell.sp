* ==============================================================================
* cc_cell.sp
* PUFCC-like cross-coupled pair with an equalise gate
* ==============================================================================

* first power-up, equalised until t_rel
* The including deck sets vdd, t_ramp, t_rel and t_edge.
Vpwr vpwr 0 pwl(0 0 {t_ramp} {vdd})
Veq eq 0 pwl(0 0 {t_ramp} {vdd} {t_rel} {vdd} {t_rel + t_edge} 0)
Veqb eqb 0 pwl(0 0 {t_rel} 0 {t_rel + t_edge} {vdd})

* inverter driving q
* One instance per finger, so that each finger draws its own mismatch.
XN1A q qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1B q qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1A q qb vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1B q qb vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* inverter driving qb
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

* injection from qb into q, positive raises q
Ioff qb q dc 0
