Design review of toss-array
===========================

1. Scope
--------

The plan of toss-array was reviewed before any design work by reviewers who had only the requirements
and the plan, and later changes to the architecture were reviewed in the same way. Each finding was
shown with a failing case, and the plan was then fixed. This page keeps the result. The first three
rounds were held on the plan, the fourth on the first bit cell as it had landed, and the fifth on
the plan of the slices and the array. The sixth section lists cases that the project's own runs
found.

Severity is high where a shipped bit could read wrongly or a gate could pass a broken design, medium
where a reported figure or a run would be wrong, and low where only cost or planning is affected. A
finding whose part is not built yet is covered by the row of signoff/pending named in its last
column, and stays open there until that part and its test exist.

2. Findings on the plan
-----------------------

The findings DR1 to DR16 of the first round are listed below with the fix that the plan now carries.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 28 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1
     - PUFSA_X1 with PRE_N and CLK swapped passes the force proof, since both move on one edge and a
       large Ioff still sets the outcome.
     - high
     - The force bench holds a gap with PRE_N high and CLK low and bounds ``hold_min_frac`` and
       ``gap_supply_ua``.
     - Fault ``pufsa_pre_clk_swap`` caught by ``spec:pufsa_gap_current`` (134.7 uA at
       tt_025C_1v80, 86.3 uA at ss_100C_1v60) in ``signoff run signoff/toss.toml`` on ed330e6;
       ``pufsa_hold`` and ``pufsa_gap_current`` pass on the healthy tile.
   * - DR2
     - A DC injection ramps the floating node of a PUFCC_X1 with its feedback cut past vdd/2, so both
       outcomes pass.
     - high
     - The injection is bounded and flows only while the cell evaluates, and the outputs are read
       after it ends (strengthened by DR19).
     - Row ``pufcc_forced`` passes on TILE_PUFCC at both corners and the fault
       ``pufcc_feedback_cut`` is caught, in ``signoff run signoff/toss.toml``.
   * - DR3
     - With Yi leaving each row on the right, 24 of the 32 outputs of the 4x8 array run into the next
       slice's TAPCAP.
     - high
     - Yi runs up its own met2 column line to the slice's top edge, and the slice width holds those
       tracks.
     - signoff lef and lvs on ARRAY4X8 (32 output pins on the top edge). Open: ``release2:ARRAY4X8``.
   * - DR4
     - The offset is measured on a bare bit that never ships, without OBUF_X2's Miller load and the
       column lines.
     - high
     - TILE_PUFCC, TILE_PUFSA and TILE_PUFBF carry the offset, the proof, the target and the study.
     - ``pufcc_forced``, ``pufcc_equalised`` and the offset rows of PUFCC_X1 run on TILE_PUFCC in
       ``signoff run signoff/toss.toml``. Open for the other cells: ``release3:systematic_offset``.
   * - DR5
     - TAPCAP's implants overlap the opposite implant of a kit cell in the next row.
     - high
     - Template bands of psdm along VPWR and nsdm along VGND, 0.19 um wide, with no tap in them
       (``implant.band_um``).
     - signoff abutment in ``signoff run signoff/toss.toml`` on d15fb9e: 155 side-by-side
       junctions in 17 rows of every row cell with five kit cells, no violation.
   * - DR6
     - A fixed search bracket clips silently, so a fault gives edge values and a sigma of zero.
     - high
     - Both ends are probed, the bracket doubles at most K times, and an unbracketed search prints no
       offset and fails.
     - tests/test_offset_bench.py on flip_search.ctl, which offset_pufcc uses: a flip just past the
       first bracket is found after one doubling, one past the last gives no offset, a falling
       response fails, and the bench's half-width gives 10 nA while 10.05 nA gives 20.1 nA, past the
       20 nA of ``pufcc_resolution``. tests/test_probe_bisect.py on the probes' bisect.ctl.
   * - DR7
     - The feedback-cut fault leaves a gate net with no DC path, so the operating point fails and the
       run is void.
     - medium
     - Every bench starts at first power-up, VPWR ramping from 0 with ``uic``.
     - force_pufcc starts so, and the patched copy of ``pufcc_feedback_cut`` simulates and misses
       ``pufcc_forced`` (2.8e-6 at tt_025C_1v80 on d15fb9e) instead of crashing.
   * - DR8
     - A current from QB into Q cannot force a butterfly, whose stable states have Q1 = Q2.
     - high
     - Each topology states its injection (PUFBF from Q2 into Q1 after DR17).
     - Probe run 2026-12-19-c, "Cases from the second review of the plan", case 1 (the two ends of
       the bracket gave the two outcomes of the mirrored form in every run). ``signoff sim`` of
       ``force_pufbf`` is open: ``release2:PUFBF_X1``.
   * - DR9
     - ``reset`` between search steps may draw the mismatch again, so a search wanders across dies.
     - medium
     - Steps change Ioff with ``alter``.
     - tests/test_offset_bench.py: on the schematic of TILE_PUFCC with mismatch, the first end and
       the certifying pair, read again after the whole search, read as before.
   * - DR10
     - ABBA-BAAB in one shared-diffusion row puts a drain column between A and B, shorting Q to QB.
     - high
     - Units of an even number of fingers, S-D-S, so that shared columns are sources.
     - LVS of NPAIR_ABBA and PPAIR_ABBA against two devices in ``signoff run signoff/devices.toml``,
       and tests/test_layout.py (no drain column between an A and a B finger).
   * - DR11
     - The CI budget assumed a twofold slowdown from 8 cores to 2, where it is fourfold.
     - medium
     - Superseded by DR22.
     - ``.ci/run`` prints its times (DR22).
   * - DR12
     - A study session keeps every transient, about 15 GB for 200 samples of PUFBF.
     - medium
     - ``save`` only the outputs and the supply current, ``destroy all`` after each measure, peak
       memory bounded at 2 GB.
     - The study's memory record. Open: ``release3:mc_tt_ss``.
   * - DR13
     - The same tt Monte Carlo runs three times.
     - low
     - signoff's rows use 30 samples, the study in CI reads them, and the fault reruns only those rows.
     - Wall time per check from report.json and CPU time per offset row and of the finger-drop fault
       in "PUFCC_X1: the cell, its tile, the forced-outcome proof and the offset", section 8. The fault
       reruns the 30 tt samples in its clean and patched copies. Open: ``release3:mc_tt_ss``.
   * - DR14
     - At N = 200 the ones-fraction's interval is about 7 %, too wide to tell topologies apart.
     - medium
     - Estimates from the per-sample offsets beside the counts.
     - Estimators against a synthetic normal sample. Open: ``release3:ones_fraction``,
       ``release3:flip_rate``.
   * - DR15
     - Several planned issues were far over three hours.
     - low
     - The order of work is split into steps of about three hours, with Liberty before the routed
       block.
     - None, a planning fix. Each issue's closing note gives its flow-run minutes.
   * - DR16
     - With C-only extraction a symmetric pair's netlist is equal by construction at DC, so the ABBA
       row cannot fail.
     - high
     - Parasitics ``rc`` for the proofs, tiles and bit cells.
     - ``parasitics = "rc"`` in signoff/devices.toml. tests/test_abba_wiring.py plants a one-sided
       source wire, which moved ``n_mismatch_pct`` from -0.0097 % to -0.112 % at tt_025C_1v80.

3. Findings on the changed plan
-------------------------------

The second round probed two cases on schematics (DR17, DR18). The third round read the library's
specification before it was locked (DR19 to DR24).

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 28 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR17
     - The planned butterfly (non-inverting latches, one preset, one cleared) decides by nfet against
       pfet strength, 7.2 sigma at tt_025C_1v80.
     - high
     - Two inverting latches excited alike, injected from Q2 into Q1.
     - Probe run 2026-12-19-c, case 1, mirrored form 0 within 0.61 nA at both corners. PUFBF's own rows
       are open: ``release2:PUFBF_X1``.
   * - DR18
     - A delay taken at a few sigma of injection is too short for a weak bit (150.5 ps at 0.03 sigma
       against 45.4 ps at 3 sigma, tt_025C_1v80).
     - high
     - Liberty's maximum delay of a PUF arc is taken at the residual offset of a stated
       unresolved-bit probability per 32-bit block, and published as the minimum evaluation window.
     - tests/test_puf_arcs.py: PUFCC_X1's arc at the residual offset (P = 1e-6), extrapolated in
       Liberty, against a second simulation that searches at it, 2771.9 ps in Liberty and 2772.1 ps
       in the test at ss_100C_1v60 on d15fb9e; window 3.098 ns ("Release 2, part 3: Liberty of the
       row cells", section 3). Open for PUFSA_X1 and PUFBF_X1: ``release2:views:liberty``.
   * - DR19
     - The feedback-cut fault passes the force proof when Q is held by charge and OBUF restores Y.
     - high
     - After the forcing injection an opposite current of a tenth of it flows for 10 ns before the
       read.
     - Fault ``pufcc_feedback_cut`` caught by ``pufcc_forced`` in ``signoff run
       signoff/toss.toml``.
   * - DR20
     - OBUF_X2's bare dummy gate on AB lacks the Miller load of the live input on A, an offset of the
       order of a sigma.
     - medium
     - AB drives a replica of the A input stage with the same load, drawn mirrored.
     - Schematic probe of run 2026-12-19-dr20 ("Release 2, part 1: the row frame and the support
       cells", section 5): the dummy gate shifted the offset by 9.8 nA (0.003 sigma) at tt_025C_1v80
       and -20.8 nA at ss_100C_1v60 against the replica. The tile with the replica reads -25.1 nA
       at tt_025C_1v80 and +4.6 nA at ss_100C_1v60 (rows ``pufcc_systematic_tt`` and ``_ss`` on
       d15fb9e).
   * - DR21
     - An offset in nA changes with the corner, so a ratio over the tt sigma hides an ss miss, and a
       DC injection during PUFSA's gap integrates into the offset.
     - high
     - Systematic and sigma rows for each CI corner with a ratio goal each, resolution at most 0.02
       sigma, injection only while the cell evaluates.
     - The locked rows and goals of PUFCC_X1 in ``signoff run signoff/toss.toml`` on d15fb9e:
       ratios 0.0099 at tt_025C_1v80 and 0.0019 at ss_100C_1v60, resolution 0.0039 and 0.0041
       sigma; sigma at ss is 0.97 of sigma at tt. PUFSA_X1's force bench injects only from CLK rising.
       Open for PUFSA_X1: ``toss:spec:pufsa_sigma_*``, ``toss:goals:pufsa_*``, ``release3:target``.
   * - DR22
     - The plan allowed 120 minutes of CI, where the specification allows 60.
     - high
     - At most 100 CPU-minutes, sigma rows at 30 samples, the CI study reads signoff's samples.
     - ``.ci/run`` prints the wall time of the whole run and of each configuration, every run, and
       the CPU time of its children.
   * - DR23
     - Phi(mean / sigma) of the flip current gives the zero-fraction, not the ones-fraction.
     - medium
     - ``offset_na`` is minus the Ioff at the flip, positive favouring 1.
     - tests/test_offset_bench.py: on a synthetic die a die that reads 1 unforced has a positive
       ``offset_na``. The estimators are open: ``release3:ones_fraction``.
   * - DR24
     - The equalise row at 10 uA cannot be met at ss_100C_1v60 (12 fingers a side leave 124 to
       177 mV).
     - high
     - The row is taken at 1 uA, where a 16-finger gate leaves 20 mV and a 4-finger gate 343 mV.
     - Row ``pufcc_equalised`` on the drawn tile: 1.19 mV at tt_025C_1v80 and 17.66 mV at
       ss_100C_1v60 with a switch of 13 x 0.60/0.15 (d15fb9e).

4. Findings on the first bit cell
---------------------------------

The fourth round held PUFCC_X1, as it had landed, against its specification (DR25 to DR30), by runs
outside the project: a new-seed Monte Carlo, a DC mismatch estimate, planted faults, an account of
one CI run, a probe of the search and kit cells abutted outside signoff.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 28 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR25
     - At ss_100C_1v60, mismatch off, the offset bench read Y 1 ns after release and reported
       236.8 nA, how fast a weak bit resolves through OBUF_X2 and not where the die balances.
     - high
     - The reads that decide the flip come after each corner's minimum evaluation window. Release
       also waits 10 ns, because OBUF_X2's input stages settle for some ns at ss and move the flip
       with them (P15).
     - Row ``pufcc_systematic_ss``: 4.6 nA in ``signoff run signoff/toss.toml`` on d15fb9e.
       tests/test_offset_window.py: the certifying pair, read again at three windows, reads 0 then
       1, and a read 1 ns after release still gives 0 at 100 nA above the flip.
   * - DR26
     - A pfet across Q and QB gated by EQ holds the latch back while it evaluates, yet OBUF_X2
       still gives a full Y at tt, so ``pufcc_forced`` passes.
     - high
     - Locked rows ``pufcc_resolved_plus`` and ``pufcc_resolved_minus``, a split of 0.9 vdd within
       the 1 ns of evaluation.
     - Fault ``pufcc_equaliser_held`` (tests/faults/pufcc_equaliser_held.patch) caught by
       ``spec:pufcc_resolved_plus``; the resolve rows pass on the healthy tile at both corners.
       PUFSA_X1's resolve rows pass at 189.7 and 241.4 ps (tt, ss) on ed330e6, and a held-back
       PUFSA_X1 schematic gave no resolve figure (scratch runs).
   * - DR27
     - One CI run took 73 CPU-minutes with one bit cell of three: a stand-in fault reran the 30 tt
       samples twice, and each die's search took 14 runs.
     - high
     - The finger-drop fault fails the binding row ``pufcc_offset_bound_tt`` (one nominal search),
       and the search places its probes by a secant on the growth of V(Q) - V(QB) and certifies
       the flip with two reads, at most 8 runs a die in the usual case.
     - Fault ``pufcc_finger_dropped`` caught by ``spec:pufcc_offset_bound_tt`` (1987.7 nA on
       d15fb9e); 61 of the 62 dies of the offset rows took 6 to 8 runs and one took 15 (section 5 of
       "PUFCC_X1: the cell, its tile, the forced-outcome proof and the offset");
       tests/test_offset_bench.py on a synthetic die (bracket, doublings, no flip, a hanging split, a
       read flip off the growth zero, the walk's reach, the run bound, the order of the times).
   * - DR28
     - Beside the kit's tapvpwrvgnd_1 and inv_1, on a row with no row beyond, the kit's KLayout
       deck flags nsdm.2 and psdm.2 at the junction of every one of our row cells, which stop their
       implants on the cell boundary where the kit's go 0.19 um past it.
     - medium
     - The two kit cells join ``library.abuts``, and signoff's abutment check passes. It never
       builds a row with no row beyond, so a 'tool:' row keeps the case open. No drawing inside
       the boundary removes the neck; the fallback is an own site or inner rows only.
     - tests/test_outer_rows.py, the kit deck on the arrangement of tests/cases/outer_rows.py, a
       listed miss for every row cell. Open: ``release2:outer_rows``.
   * - DR29
     - With reads at the window, one bit cell's 62 searches would take about 20 CPU-minutes, and
       three bit cells would not fit the budget's shares.
     - medium
     - Only the two certifying reads run to the window; probes stop after the late growth; the
       characteriser extrapolates the window from resolved offsets; a fault's build remakes only
       the cells that its patch draws.
     - ``.ci/run`` on a clean clone of 939b1ed pinned to two cores: 1254 s wall and 32.0
       CPU-minutes; the CPU of each offset row and fault in "PUFCC_X1: the cell, its tile, the
       forced-outcome proof and the offset", sections 8 and 9.
   * - DR30
     - The plan gave a window for the slowest corner only, and a read inside the tt window can bias
       the tt offset past the 300 nA of ``pufcc_offset_bound_tt``.
     - medium
     - Each CI corner's Liberty states its window, and the bench states its read time for each
       (1.53 ns at tt_025C_1v80, 3.10 ns at ss_100C_1v60).
     - tests/test_offset_bench.py: each read time lies at or past the window in the Liberty header
       of its corner, and less than 0.02 ns beyond it; the bench reads at the window of its corner
       and stops with a message at a corner that has none (27 C).

5. Findings on the slices and the array
---------------------------------------

One reviewer held the plan of the slices and the array against the requirements (DR31 to DR35), on a
stand-in slice of eight RC-extracted TILE_PUFCC copies driven by the extracted EVDRV_X2 over a met2 EQ
line, forced as 0xAA at tt and ss. Checked and found sound on the same stand-in: the floating
injection disturbs no neighbour through the rails, EVDRV_X2 releases the eight bits within 1 ps of
each other, and the rails drop about 1 mV along a tile.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 28 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR31
     - A foot row and eight tile rows make nine rows, alternately flipped from VGND at the bottom,
       so the slice's top rail is VPWR and not VGND as the plan said.
     - low
     - The sentence is struck and the slice keeps nine rows. A VPWR outer rail beside kit cells is
       DR33's case, and inside a block the macro stands within its halo.
     - signoff drc on each slice. Open: ``release2:SLICE8_PUFCC``, ``release2:SLICE8_PUFSA``,
       ``release2:SLICE8_PUFBF``.
   * - DR32
     - Two patterns (0xAA and 0x55) give every bit one of two codes, so a wiring that keeps each
       bit's parity passes, for example Y3 carrying bit 5 (575 wrong permutations).
     - high
     - Four runs, 0xAA, 0x55, 0xCC and 0xF0, give every bit its own code and both outcomes, and the
       planted fault swaps bits 3 and 5, which only 0xCC and 0xF0 tell apart.
     - Locked rows ``slice8_pufcc_read``, ``slice8_pufsa_read``, ``slice8_pufbf_read`` and fault
       ``slice8_outputs_swapped``. Open: ``toss:spec:slice8_*``,
       ``toss:faults:slice8_outputs_swapped``.
   * - DR33
     - A macro's halo can end a row on a VPWR outer rail, and TAPCAP of 2 sites between two kit
       cells there flags nwell.2a, since the kit's nwell overhangs leave a 0.54 um notch over it.
     - medium
     - TAPCAP is 4 sites wide, so that the overhangs leave 1.46 um, and a block that holds these
       cells takes TAPCAP as its tap cell (README, flow/config.mk).
     - tests/test_outer_rows.py: TAPCAP between two inv_1 under an outer VPWR rail is clean in the
       kit's KLayout deck, where a two-site TAPCAP flagged 8 nwell.2a (a scratch copy with the
       template key at 2, not committed). The routed block takes TAPCAP as tap and end cap and
       passes ``routed`` (8 of 8) in ``signoff run signoff/toss.toml`` on d15fb9e.
   * - DR34
     - Each tile row was TAPCAP, bit, TAPCAP, OBUF_X2, so a column of taps stood inside the slice,
       where the template puts taps in the slice's end-caps.
     - medium
     - Each tile is TAPCAP, bit, OBUF_X2, TAPCAP, so that the taps are the end-caps at both ends of
       every row. PUFCC_X1's farthest diffusion, the switch's n diffusion midway between the taps,
       is then 11.99 um from a tap, not the 7.9 um estimated, still inside 15 um.
     - signoff drc on TILE_PUFCC (Magic's LU.2 and LU.3) and tests/test_tile.py (taps at both
       ends). The offset rows of PUFCC_X1 on the new tile in ``signoff run signoff/toss.toml`` on
       d15fb9e: systematic -25.1 and +4.6 nA, sigma 2538.3 and 2465.7 nA at tt_025C_1v80 and
       ss_100C_1v60, against -2.7, +15.3, 3244.4 and 3389.5 nA on 8b288b6. Open for the slices:
       ``release2:SLICE8_PUFCC``.
   * - DR35
     - An RC-extracted slice costs about 13 tile runs (52 CPU-s a run at ss with 10 ns of
       equalise), so twelve read runs take about 10 CPU-minutes, where 4 were planned.
     - low
     - The slices are extracted with ``c``, because the read proves wiring and not offset, and the
       read bench need not equalise for 10 ns.
     - ``.ci/run`` pinned to two cores, the slices' rows timed. Open: ``release2:SLICE8_PUFCC``,
       ``release2:SLICE8_PUFSA``, ``release2:SLICE8_PUFBF``.

6. Findings of the project's runs
---------------------------------

The project's own runs found the following cases. The probe runs are reported in "Cases from the
second review of the plan", the m=8 runs in "Release 1, part 1: the m=8 proofs", the ABBA runs in
"Release 1, part 2: the ABBA pairs", the PUFCC_X1 runs in "PUFCC_X1: the cell, its tile, the
forced-outcome proof and the offset" and the PUFSA_X1 runs in "PUFSA_X1: the cell, its tile, the
forced-outcome proof and its views".

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 28 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - P1
     - m=8 rows ending in source columns missed the 1 % match of 1x8 against 2x4 (n 1.05 to 1.31 %,
       p 1.25 to 1.82 %), from about 430 ohm of licon1 between each strap and each finger.
     - high
     - The rows end in drain columns, so every source column serves two fingers in both drawings.
     - Rows ``nm8_equal`` and ``pm8_equal`` at three corners in ``signoff run signoff/devices.toml``.
   * - P2
     - The probes' bisection gave an offset for a falling response, a failed measure, a missing input,
       a reused response and nan.
     - high
     - bisect.ctl ends on a falling response, and its log reader refuses each of the others.
     - tests/test_probe_bisect.py, each case required to fail.
   * - P3
     - The probes' equalise gate of 4 x 0.42/0.15 a side left the pair 159.5 mV apart with 11 nA at
       ss_100C_1v60, so the outcome was held from power-up.
     - high
     - PUFCC_X1's switch is sized at the slow corner (doc/cells.rst, PUFCC_X1), taken up by DR24.
     - Probe run 2026-12-19-c, case 2; row ``pufcc_equalised`` now holds at ss_100C_1v60 (17.74 mV).
   * - P4
     - The kit's xschemrc opens a TCP listener on port 2022 during batch netlisting, a server that the
       project must not run.
     - low
     - The netlisting command clears ``bespice_listen_port``.
     - tests/test_netlist.py traces one netlisting run and requires that no socket listens.
   * - P5
     - An ABBA pair in one row of shared diffusion (d A A B B d d B B A A d) missed the 0.1 % limit of
       ``abba_systematic`` (NPAIR -0.119 % at tt_025C_1v80, -0.216 % at ff_n40C_1v95), because
       Magic joins the terminals of every shorted dummy but the leftmost, linking A's and B's
       single-finger source columns differently.
     - high
     - Two mirrored diffusion islands, d A A B B d and d B B A A d, so each device has one linked and
       one unlinked single-finger source column.
     - Row ``abba_systematic`` at three corners (0.0183 % at worst) in ``signoff run
       signoff/devices.toml``.
   * - P6
     - Two kit cells placed corner to corner around one of ours leave their hvtp (1.25 to the VPWR
       edge) touching at a point, four hvtp.1 and hvtp.2 errors in the first abutment run.
     - high
     - Every row cell draws an hvtp band 0.38 tall along VPWR over none of its own devices, and its
       pfets end 0.18 below it, so a pfet is at most 0.675 wide and the X2 output stage has three
       fingers.
     - signoff abutment on the support cells, and tests/test_rowcells.py (no hvtp over a gate).
   * - P7
     - Rail mcons on our source columns (site edges) stood 0.06 from the kit's (site centres) across
       a shared rail, 237 ct.2 errors in the same run.
     - high
     - li1 strips on both rails with mcons at the site centres, as the kit's cells draw them; drain
       li1 stops at its licons so that it clears the strip.
     - signoff abutment on the support cells.
   * - P8
     - TAPCAP's 0.19 implant bands were narrower than nsd.2 and psd.2 alone, and left empty they gave
       a kit cell's 0.19 overhang a step of 0.19 beside a logic cell.
     - medium
     - TAPCAP draws each band 0.38 tall of the band's own implant, inside the cell, and its taps
       take licon.7's 0.12 at their sides only, so the p-tap's psdm ends psdm.1 below a logic cell's.
     - signoff drc and abutment on TAPCAP.
   * - P9
     - PUFCC_X1's first routing, both tracks over the pfets with QB nearer the VPWR rail and EQ
       contacted at one end, read -1120.6 nA of systematic offset at tt_025C_1v80 against a sigma of
       3229 nA, a ratio of 0.35 past the goal of 0.1.
     - high
     - Tracks L and H, one beside each rail at the same distance, swapped twice; EQ contacted beside
       a Q column and beside a QB column; the tile's wires of equal length.
     - Goals ``pufcc_offset_ratio_tt`` (0.0099) and ``_ss`` (0.0019) in ``signoff run
       signoff/toss.toml`` on d15fb9e.
   * - P10
     - The sense check: latch A's nfet one finger wider moves ``offset_na`` by -1553 nA, half the
       -3144 nA that its DC currents at the trip point predict, outside the factor of 1.5 allowed.
     - medium
     - None in the bench: the falling EQ edge pulls Q and QB to 0.64 V for about 50 ps, where a
       finger carries far less, while the injection stays constant, so ``offset_na`` is the
       balancing current of early evaluation. Systematic offset and sigma share these units.
     - tests/test_offset_sense.py, a listed miss (``KNOWN_MISSES``) that pytest reports as a
       warning (0.491 on d15fb9e). The scale itself is held by tests/test_offset_scale.py: a fixed
       1 uA from QB into Q written in the deck moves the flip by -999.996 nA on d15fb9e, and a
       doubled injection fails it.
   * - P11
     - The stretch row ``pufcc_systematic_ss`` was missed: -236.8 nA against 100 nA at
       ss_100C_1v60, where the schematic read -2.4 nA.
     - low
     - Found in DR25 and P15: the read came before the window and release before OBUF_X2 had
       settled.
     - Row ``pufcc_systematic_ss``: 4.6 nA in ``signoff run signoff/toss.toml`` on d15fb9e.
   * - P12
     - signoff's logic check refused the forced-outcome proof on TILE_PUFCC as the stand-in for
       PUFCC_X1, since that bench does not instantiate the bare cell.
     - medium
     - A bench of the bare cell, ``force_pufcc_cell``, with a binding row of its own; it is also the
       netlist of PUFCC_X1's Liberty.
     - Row ``pufcc_cell_forced`` (1.0 of vdd at both corners) in ``signoff run signoff/toss.toml``.
   * - P13
     - A PUF output starts at the latch's trip point near vdd/2 and the EQ edge pulls it lower, so a
       falling Q never crosses 50 % and a 50 % delay or a 20-80 % transition does not exist.
     - medium
     - PUF delays run from EQ at 50 % to the output at 80 % or 20 %, and transitions are the 65-80 %
       (35-20 %) time times four, stated in the Liberty header.
     - tests/test_puf_arcs.py measures to the same thresholds on a deck of its own.
   * - P14
     - Near the flip point the injection can reverse an early difference of Q and QB, so a search
       that read the sign 2 ns after EQ had fallen put the flip point on the wrong side of a residual
       offset of 1.3e-4 nA, and the arc at the flip point plus r did not resolve to 1.
     - high
     - The characteriser no longer searches: it extrapolates from runs at resolved offsets (3.4 to
       34 nA from the flip), fails when a run has not resolved, and corrects the flip from those runs.
     - tests/test_char.py (a run without a crossing fails, a flip correction past a quarter of the
       smallest offset fails); ``make lib``.
   * - P15
     - At ss_100C_1v60 the input stages of OBUF_X2 sit at the latch's trip point through equalise
       and settle for some ns, and the mismatch-free tile's flip moves with them: 216, 52, -10, -15
       and -16 nA for a release 1, 2, 3, 5 and 10 ns after the start of power-up.
     - high
     - Release 10 ns after power-up, with steps free until just before it and held to 5 ps after
       it by breakpoints of an XSPICE triangle, so that the long equalise costs few steps.
     - The bench fails any run whose steps after release exceed 5 ps (tests/test_offset_bench.py, a
       case with the steps left free); row ``pufcc_systematic_ss``.
   * - P16
     - At ss_100C_1v60 the zero of the growth from 300 to 400 ps after release lay 10 to 20 nA short
       of the flip on dies of a few uA, so the certifying reads missed it and the search walked.
     - medium
     - The late growth and the end's stop are fractions of the corner's window (0.2, 0.265 and
       0.33), 620 to 822 ps for the late growth at ss with the bench's 3.10 ns; the early growth
       stays at 200 to 250 ps, which still sees the bracket's ends linearly.
     - Offset rows of ``signoff run signoff/toss.toml`` on d15fb9e: 61 of 62 dies certified by
       their first two reads, one walked 80 nA to its flip.
   * - P17
     - Every planted fault's ``make layout`` remade all twelve cells, 23 to 34 s each, because every
       cell depended on every generator file, and the contact fault of the proofs patched the
       placement that the row cells use too.
     - low
     - One rule a cell with the generator files that draw it, and the contact fault planted in
       the proof generator.
     - ``make -n layout`` after touching toss/cells/pufcc.py lists PUFCC_X1 and TILE_PUFCC only; the
       faults of ``signoff run signoff/devices.toml``.
   * - P18
     - PUFSA_X1's winning output dips to 48 % of vdd (tt_025C_1v80) before it returns, through the
       library's 50 % and 80 % thresholds, so a delay to 50 % could be the winner's.
     - medium
     - The arcs hold cell_fall alone, from CLK at 50 % to the falling output at 20 %; the
       characteriser stops when a winner reaches 35 % of vdd, and the Liberty header states the dip.
     - tests/test_char.py (a winner below 35 % fails); ``make lib``.
   * - P19
     - On PUFSA_X1's extraction the flip lies 97 to 448 nA from zero, the more the faster CLK rises,
       and the two secant windows of the schematic left it up to 0.85 nA off, so the characteriser
       refused the point (limit 0.196 nA at tt_025C_1v80).
     - medium
     - A third, later window; every point then came within 0.08 nA of the flip that the delay runs
       find.
     - ``make lib`` on 244a3b3; tests/test_char.py (a flip error past its limit fails).
   * - P20
     - PUFSA_X1's first routing, with one precharge group under Q's track and the latch's outer QB
       gates beside CLK, flipped at 920 nA at tt_025C_1v80 on the extracted tile, mismatch off,
       against a schematic sigma of 7847 nA.
     - high
     - Two precharge groups with the second twist between them, a VPWR shield between CLK and the
       latch, and equal wiring of Q and QB on every layer; 315 nA at tt and 198 nA at ss remain
       (scratch runs), likely from the tail's current in the VGND rail.
     - tests/test_wiring.py; the offset rows, open in ``toss:spec:pufsa_sigma_*``.
   * - P21
     - Moving PUFCC_X1 onto the helpers that PUFSA_X1 shares left its three planted faults unable to
       apply, which each fault check would have reported as an error.
     - medium
     - The patches rewritten against the shared helpers; each patched generator draws the same
       layouts as before, shape for shape.
     - tests/test_faults.py applies every planted fault to the sources as they stand.
   * - P22
     - At ff, 125 C and 1.98 V, PUFSA_X1 with CLK low loses its outcome 358.6 ns after CLK falls;
       its Verilog model kept it until precharge.
     - medium
     - The model reads x 100 ns after CLK falls.
     - tests/test_pufsa_hold.py; tests/test_verilog.py.
   * - P23
     - The evaluation windows were published with no corner, and PUFCC_X1's equalise hold with no
       condition; the windows fail at ss and -40 C, the hold at fs.
     - medium
     - Each claim narrowed to where it holds.
     - None; documents only.
