* m8 bench
* ==============================================================================
* m8.sp
* Drain current of m=8 devices drawn 1x8 and 2x4
* ==============================================================================

* The models, the corner, {vdd} and the cells' netlists (pins D G S B) are supplied by signoff.
Vdd vdd 0 {vdd}

* nfets at vgs = vds = vdd
Vn1x8 vdd dn1x8 0
XN1X8 dn1x8 vdd 0 0 NM8_1X8
Vn2x4 vdd dn2x4 0
XN2X4 dn2x4 vdd 0 0 NM8_2X4

* pfets at vgs = vds = -vdd
Vp1x8 dp1x8 0 0
XP1X8 dp1x8 0 vdd vdd PM8_1X8
Vp2x4 dp2x4 0 0
XP2X4 dp2x4 0 vdd vdd PM8_2X4

.control
set num_threads=1
op

* drain currents
let n1x8_id_ua = 1e6 * abs(i(Vn1x8))
let n2x4_id_ua = 1e6 * abs(i(Vn2x4))
let p1x8_id_ua = 1e6 * abs(i(Vp1x8))
let p2x4_id_ua = 1e6 * abs(i(Vp2x4))

* 2x4 against 1x8
let n_mismatch_pct = 100 * abs(n2x4_id_ua / n1x8_id_ua - 1)
let p_mismatch_pct = 100 * abs(p2x4_id_ua / p1x8_id_ua - 1)

print n1x8_id_ua n2x4_id_ua p1x8_id_ua p2x4_id_ua
print n_mismatch_pct p_mismatch_pct
.endc
.end
