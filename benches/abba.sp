* abba bench
* ==============================================================================
* abba.sp
* Drain currents of A and B in each ABBA pair
* ==============================================================================

* The models, the corner, {vdd} and the cells' netlists (pins DA GA DB GB S B) are supplied by
* signoff. Both pairs sit at |vgs| = |vds| = vdd/2, where a latch of these devices decides.
Vdd  vdd  0 {vdd}
Vmid mid  0 {vdd / 2}

* nfet pair, current into each drain
VnA mid dna 0
VnB mid dnb 0
XN dna mid dnb mid 0 0 NPAIR_ABBA

* pfet pair, current out of each drain
VpA dpa mid 0
VpB dpb mid 0
XP dpa mid dpb mid vdd vdd PPAIR_ABBA

.control
set num_threads=1
op

* drain currents
let n_ia_ua = 1e6 * abs(i(VnA))
let n_ib_ua = 1e6 * abs(i(VnB))
let p_ia_ua = 1e6 * abs(i(VpA))
let p_ib_ua = 1e6 * abs(i(VpB))

* A against B, signed
let n_mismatch_pct = 100 * (n_ia_ua / n_ib_ua - 1)
let p_mismatch_pct = 100 * (p_ia_ua / p_ib_ua - 1)

* worst of the two pairs
let mismatch_pct = n_mismatch_pct
if abs(p_mismatch_pct) > abs(n_mismatch_pct)
  let mismatch_pct = p_mismatch_pct
end
let abs_mismatch_pct = abs(mismatch_pct)

print n_ia_ua n_ib_ua p_ia_ua p_ib_ua
print n_mismatch_pct p_mismatch_pct mismatch_pct abs_mismatch_pct
.endc
.end
