Cells still to be built: what their descriptions already require
================================================================

The plan describes every cell of Release 2. Where a review of the plan showed that a part as
described cannot meet the specification, the rule that follows is kept here until the part is built
and its own description replaces this page's entry. Each rule names the case it comes from (see
"Cases from the second review of the plan"); each part stays open in signoff/pending until built.

PUFBF_X1 (butterfly)
--------------------

Two inverting transparent latches in a loop, both excited to the same value and released together,
so that the two outcomes (Q1 = 1, Q2 = 0 and the reverse) are mirror images. The offset is injected
from Q2 into Q1. Its bench reports the offset with mismatch off, which must be zero within the
search's resolution at every corner. Not used: the non-inverting loop with one latch preset and one
cleared, and the common injection from VPWR into Q1 and Q2 (case 1: 7.2 sigma at tt_025C_1v80 on the
schematic probe, moving by 4.2 sigma to ss_100C_1v60).

PUFCC_X1 (cross-coupled pair)
-----------------------------

The equalise switch holds Q = QB until release at every corner, with the force bench's injection
applied: ``eq_diff_mv`` is bounded at each corner, not only at tt. The probe's transmission gate of
4 x 0.42/0.15 a side held the pair at tt_025C_1v80 (0.09 mV apart with 11 nA injected) but left it
159.5 mV apart at ss_100C_1v60 with the same 11 nA (case 2, schematic probe, run 2026-12-19-c), so the
switch is sized on the slow corner.

Liberty of PUF cells
--------------------

The maximum delay of each evaluation arc (EQ fall, CLK rise, EX fall to a bit output) is
characterised at a residual offset small enough for a stated probability P that a 32-bit block
holds an unresolved bit (for a Gaussian offset, residual = P x sqrt(2 pi) / 64 x sigma), at every
corner, and the slowest is published as the minimum evaluation window, with P and sigma stated
(case 2). The arc at a few sigma of injection stays as the typical delay.
