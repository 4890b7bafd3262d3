Cases from the second review of the plan
========================================

A reviewer read the plan, with nothing simulated, and filed two cases. Each was
probed on 2026-12-19 with the shortest schematic-level simulation that could
show it: small transistor-level ngspice decks (ngspice-45) with the kit's
models, no layout and no parasitics. Two corners: ``tt_025C_1v80`` (section
``tt``, 1.80 V, 25 C) and ``ss_100C_1v60`` (section ``ss``, 1.60 V, 100 C);
local mismatch uses the sections ``tt_mm`` and ``ss_mm`` (``MC_MM_SWITCH=1``),
with ``.option seed=k`` for k = 1 to 20, one ngspice process per sample.
Every device is ``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8``,
0.42/0.15, drawn as one instance per finger so that each finger draws its own
mismatch.

Every evaluation is a first power-up: ``tran ... uic`` from 0 V, VPWR ramps
to vdd in 1 ns, the cell is excited or equalised until 2 ns, released with a
50 ps edge, and its output is read against vdd/2 3 ns later. An offset is the
injected DC current Ioff (nA) at which the read-out flips, found by bisection
within one ngspice session (``alter`` between steps, no ``reset``): both ends
of +-20 uA are probed first, the bracket is doubled at most 3 times while the
ends agree (no run needed it more than once, none ended without a flip), then
16 bisection steps give a resolution of 0.61 nA. One thread per run, at most
two runs at once.

Decks: ``benches/probes/bf_planned.sp``, ``bf_mirrored.sp``,
``cc_offset.sp``, ``cc_resolve.sp``, with the shared ``cc_cell.sp`` and the
bisection ``bisect.ctl``; ``benches/probes/run_probes.py --run 2026-12-19``
runs them all and writes ``build/probes/2026-12-19/`` (one folder per run,
with its log, and ``results.json``). The run took about 607 s of ngspice CPU
time: 449 s in a first pass (counted by the driver over all its children), and
158 s in a second pass that added the ``ss_100C_1v60`` samples of the planned
butterfly and the fourth offset of the delay bench (each run's own
``cpu_s``); runs whose inputs had not changed were not repeated. The
separate runs named below add a few minutes more.

The figures below are from two full runs of the driver on 2026-12-19: the run named 2026-12-19, and
the run named 2026-12-19-b (``make probes RUN=2026-12-19-b``, 570 s of ngspice CPU time) after the
bisection was changed to end without an offset when the response falls with Ioff, and the driver to
refuse a log with a failed measure, an error or a step without a response, and to stop when any run
finds no rising flip. A third run, 2026-12-19-c (508 s of ngspice CPU time), followed a change that
makes the delay bench's log reader refuse a failed measure, an error or a missing figure as well. All
three runs gave the same figures to the digits shown; runs 2026-12-19-b and -c found a rising flip in
every run. The bisection and its log reader are tested on a linear bench with a known
flip point (tests/test_probe_bisect.py).

Case 1: the butterfly's form and injection
------------------------------------------

The case
~~~~~~~~

The planned PUFBF_X1 closes two non-inverting transparent latches into a loop
and excites it with one latch preset and the other cleared (Q1 = 1, Q2 = 0).
On release Q1 falls through nfets while Q2 rises through pfets, so the
outcome (Q1 = Q2 = 0 or 1) is decided by nfet against pfet strength rather
than by one latch against the other. Swapping the latches changes nothing, so
a common-centroid layout cannot cancel it, and the offset moves with the
corner. The suggested form makes each latch inverting, excites both to the
same value, and so makes the two outcomes mirror images.

What was run
~~~~~~~~~~~~

Each latch is drawn as its transparent path with preset and clear; every
transistor is 2 x 0.42/0.15.

* Planned (``bf_planned.sp``): each latch is an inverter (x = NOT d) followed
  by an AOI21, q = NOT((x AND pb) OR c), with pb the active-low preset and c
  the clear. Latch 1 is preset and latch 2 cleared; on release q1 falls
  through two series nfets and q2 rises through two series pfets, as the
  reviewer describes. Injection as planned: equal currents from VPWR into Q1
  and into Q2. Read-out: Q1 (1 = outcome 11).
* Mirrored (``bf_mirrored.sp``): each latch is the same AOI21 without the
  input inverter, so q = NOT d when released. Both latches are preset
  (Q1 = Q2 = 1); on release both outputs fall through two series nfets and
  the loop settles to Q1 = NOT Q2. Injection as suggested: from Q2 into Q1.

Systematic offset with mismatch off at both corners; offset sigma from 20
mismatch samples (seeds 1 to 20) at ``tt_025C_1v80`` for both forms, and at
``ss_100C_1v60`` for the planned form only.

Figures
~~~~~~~

Offsets are the Ioff at which the read-out flips (run 2026-12-19, decks
above, 20 samples per sigma).

==========  ============  ===============  ===========  ======================  ========================
form        corner        systematic (nA)  sigma (nA)   mean of samples (nA)    systematic / sigma
==========  ============  ===============  ===========  ======================  ========================
planned     tt_025C_1v80  17041            2378         16191                   7.2
planned     ss_100C_1v60  7041             1557         6469                    4.5 (3.0 in tt sigma)
mirrored    tt_025C_1v80  +0.3             2825         -47                     0.0001
mirrored    ss_100C_1v60  -0.3             not run      not run                 0.0001 in tt sigma
==========  ============  ===============  ===========  ======================  ========================

* Planned, tt to ss: the systematic offset moves by -10.0 uA, that is
  -4.2 tt sigmas or -6.4 ss sigmas.
* Planned: every sample at both corners flips at a positive injection
  (tt 13.0 to 21.5 uA, ss 4.6 to 10.0 uA), so without injection all 40
  samples settle to Q1 = Q2 = 0: the planned bit reads the same value on
  every sample.
* Mirrored: the systematic offset is within the bisection resolution
  (0.61 nA) at both corners; 12 of 20 tt samples flip at a positive
  injection.
* A separate run of the planned deck at tt with a 2 ps maximum step and
  ``reltol=1e-5`` gave 17098 nA against 17041 nA (0.02 tt sigma), the same
  day in ``build/probes/scratch``; that variant of the deck is not committed.

Verdict
~~~~~~~

Holds. The planned form's systematic offset is 7.2 sigma at tt, far above
0.1, and moves by 4.2 tt sigmas between tt and ss; the mirrored form's stays
at zero within the resolution at both corners, as its symmetry requires. The
reviewer's mechanism was not separated out: the decks show the size and the
corner shift of the offset, not that a weaker pfet causes it (in injection
units the offset shrank at ss). That swapping latches changes nothing holds by
construction here (the two latches are one cell); no layout was simulated.

Rule for the part's description: PUFBF_X1 is two inverting transparent
latches in a loop, both excited to the same value and released together, so
that its two outcomes are mirror images; its offset is injected from Q2 into
Q1, and its bench reports the mismatch-off offset, which must be zero within
the bisection resolution at every corner. The non-inverting loop with one
latch preset and one cleared, and the common injection from VPWR, are not
used.

Case 2: evaluation delay of weak bits
-------------------------------------

The case
~~~~~~~~

A latch resolves an offset in a time that grows as tau x ln(1/offset). The
force bench and the Liberty arcs measure the evaluation delay with an
injection of a few sigma, while the weakest of 32 bits typically has an
offset of about 0.03 sigma (a bit falls below 0.03 sigma with probability
0.024, so about half of all 32-bit blocks hold one). The published delay is
then too short, and a user who reads at it can read bits that have not
resolved.

What was run
~~~~~~~~~~~~

A PUFCC-like pair (``cc_cell.sp``): two inverters, nfet and pfet 2 x 0.42/0.15
each, with an equalise transmission gate of 4 x 0.42/0.15 nfet (gate EQ) and
pfet (gate EQB) between Q and QB. EQ follows VPWR up and falls at 2 ns.
Injection from QB into Q.

* Sigma: ``cc_offset.sp`` at ``tt_025C_1v80``, 20 mismatch samples (seeds 1
  to 20): sigma = 3676 nA, mean 974 nA. This sigma, measured here rather than
  the architecture's probe figure of about 3.9 uA, sets Ioff at both corners.
  With mismatch off the offset is within the resolution at both corners
  (-0.3 nA).
* Delay: ``cc_resolve.sp``, mismatch off, Ioff = 3, 0.3, 0.03 and 0.003
  sigma, one power-up each at each corner. The delay runs from EQ crossing
  vdd/2 (falling) to abs(V(Q) - V(QB)) first reaching 0.9 vdd. The same
  waveform gives abs(V(Q) - V(QB)) at 2 ns, as EQ starts to fall, and, where that
  is below 10 mV, tau as the time from 10 mV to 100 mV divided by ln(10).

Figures
~~~~~~~

Run 2026-12-19, ``cc_resolve.sp``, mismatch off, sigma = 3676 nA.

============  ===========  =========  ==========  =========================  ========
corner        Ioff         Ioff (nA)  delay (ps)  abs(V(Q) - V(QB)) at 2 ns  tau (ps)
============  ===========  =========  ==========  =========================  ========
tt_025C_1v80  3 sigma      11029      45.4        76.0 mV                    not read
tt_025C_1v80  0.3 sigma    1103       100.6       8.6 mV                     17.2
tt_025C_1v80  0.03 sigma   110        150.5       0.87 mV                    21.8
tt_025C_1v80  0.003 sigma  11.0       199.5       0.09 mV                    21.2
ss_100C_1v60  3 sigma      11029      43.1        304 mV                     not read
ss_100C_1v60  0.3 sigma    1103       83.0        192 mV                     not read
ss_100C_1v60  0.03 sigma   110        94.7        164 mV                     not read
ss_100C_1v60  0.003 sigma  11.0       96.6        160 mV                     not read
============  ===========  =========  ==========  =========================  ========

============  ======================  =======================  ==========================
corner        delay(0.03) - delay(3)  tau fitted from the two  tau x ln(100), tau of wave
============  ======================  =======================  ==========================
tt_025C_1v80  105.1 ps                22.8 ps                  100.4 ps (tau 21.8 ps)
ss_100C_1v60  51.6 ps                 11.2 ps                  not read
============  ======================  =======================  ==========================

* At tt the delay grows by 55, 50 and 49 ps per decade of offset; tau read
  from the waveform (21.2 to 21.8 ps) gives 49 to 50 ps per decade. The
  0.3 sigma delay predicted from the two end points is 97.9 ps against
  100.6 ps simulated.
* At ss the equalise gate does not hold Q = QB: before EQ falls the pair
  already stands 160 to 304 mV apart, so regeneration starts under EQ and
  the delay from the EQ fall no longer follows ln(1/offset) over this range.
  A separate run the same day (``build/probes/scratch``, not committed; ss,
  mismatch off, EQ high) read abs(V(Q) - V(QB)) at 1.99 ns of 0.9 mV at 10 pA, 73 mV at 1 nA and
  159 mV at 10 nA: below about 1 nA the difference under EQ becomes small
  again, so the delay must grow again at smaller offsets; this was not run.
* At 0.03 sigma the slowest corner is tt (150.5 ps), not ss (94.7 ps).

Verdict
~~~~~~~

Holds at ``tt_025C_1v80``: a bit at 0.03 sigma needs 150.5 ps against 45.4 ps
at 3 sigma, 3.3 times as long; the difference of 105.1 ps matches tau x
ln(100) with tau read from the waveform (100.4 ps) within 5 %, and the
log-linear law holds down to 0.003 sigma. At ``ss_100C_1v60`` the 3 sigma
delay also understates the 0.03 sigma delay (43.1 against 94.7 ps), but not
by the reviewer's law, which is not shown there: this schematic's equalise
gate lets the pair regenerate before EQ falls, and the fitted "tau" of
11.2 ps is no regeneration constant. That equaliser failure is a separate
finding of this probe and needs its own check at every corner.

Rule for the part's description: the Liberty maximum delay of a PUF cell's
evaluation arc is characterised at a residual offset small enough for a
stated probability P that a 32-bit block holds an unresolved bit: for a
Gaussian offset, residual = P x sqrt(2 pi) / 64 x sigma (3.9e-8 sigma for
P = 1e-6). Every corner is run at that residual, the slowest at that offset
(not assumed to be ss) gives the figure, and it is published as the minimum
evaluation window, with P and sigma stated. Where the residual is below what
the simulator resolves (about 0.3 nA here), the figure is the delay at the
smallest resolved offset plus tau x ln(ratio), with tau read from that
corner's waveform. For this pair at tt that extrapolation gives
199.5 + 21.5 x ln(0.003 / 3.9e-8) = about 441 ps for P = 1e-6; this number is
computed, not simulated. It applies only where the equaliser holds
Q = QB before release at that corner, which this schematic's does not at
``ss_100C_1v60``.

Missing or left open
--------------------

* Schematic level only: no layout, no extraction, no common-centroid
  comparison, no noise.
* The mirrored butterfly's sigma at ``ss_100C_1v60`` was not run.
* Case 2 at ``ss_100C_1v60`` below 11 nA of injection, and the delay at the
  residual offset of the rule at any corner, were not run.
* The equalise gate of 4 x 0.42/0.15 failing to hold the pair at
  ``ss_100C_1v60`` was seen in this probe and not studied further (sizing,
  ramp rate, other corners).
