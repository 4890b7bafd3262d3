Cells still to be built: what their descriptions already require
================================================================

The plan describes every cell of Release 2. Where a probe of the plan showed that a part as
described cannot meet the specification, the rule below holds until the part is built and its own
description replaces the entry here. Each rule names its case in "Cases from the second review of
the plan", and each part stays open in signoff/pending until it is built.

1. PUFBF_X1, the butterfly
--------------------------

PUFBF_X1 is two inverting transparent latches in a loop, both excited to the same value and released
together, so that its two outcomes (Q1 = 1, Q2 = 0 and the reverse) are mirror images. The offset is
injected from Q2 into Q1. Its bench reports the offset with mismatch off, which must be zero within
the search's resolution at every corner.

The non-inverting loop with one latch preset and one cleared is not used, and neither is the common
injection from VPWR into Q1 and Q2. On the schematic probe its offset was 7.2 sigma at
tt_025C_1v80, and it moved by 4.2 sigma to ss_100C_1v60 (case 1).

2. PUFCC_X1, the cross-coupled pair
-----------------------------------

The equalise switch must hold Q = QB until release at every corner with the force bench's injection
applied, so ``eq_diff_mv`` is bounded at each corner and not only at tt. The probe's transmission gate
of 4 x 0.42/0.15 a side held the pair at tt_025C_1v80 (0.09 mV apart with 11 nA injected) but left it
159.5 mV apart at ss_100C_1v60 with the same 11 nA (case 2, run 2026-12-19-c). The switch is
therefore sized on the slow corner.

3. Liberty of PUF cells
-----------------------

The maximum delay of each evaluation arc (EQ fall, CLK rise, EX fall to a bit output) is
characterised at a residual offset small enough for a stated probability P that a 32-bit block holds
an unresolved bit. For a Gaussian offset the residual is P x sqrt(2 pi) / 64 x sigma. Each corner's
delay at that residual is extrapolated as t0 + tau x ln(1/offset) from runs at resolved offsets on
both sides of the flip, every corner's Liberty states its own window with P and sigma (case 2), and
the slowest is published as the minimum evaluation window of the characterised corners. One point is
checked against a direct search at the residual. The arc at a few sigma of injection stays as the
typical delay.
