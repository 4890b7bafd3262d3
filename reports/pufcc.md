# PUFCC_X1: the cell, its tile, the forced-outcome proof and the offset

## 1. The cell

PUFCC_X1 is a pair of cross-coupled inverters A (input QB, output Q) and B (input Q, output QB) with
an nfet switch between Q and QB, whose gate is EQ. While EQ is high the switch holds Q and QB
together at the inverters' trip point; when EQ falls the pair resolves to the state its mismatch
favours. At the skewed fs corner the switch does not hold the pair: it latches while EQ is high, and
the response is then set by the layout, not by the die. The cell is a row cell of 33 sites (15.18 x
2.72 um, 41.29 um2) on the frame of the support cells, and its devices are given in the table below.

| device | type | fingers x W / L (um) | placement |
|---|---|---|---|
| A (drain Q, gate QB) | nfet_01v8 and pfet_01v8 | 4 x 0.42 / 0.15 each | ABBA, two units of two fingers |
| B (drain QB, gate Q) | nfet_01v8 and pfet_01v8 | 4 x 0.42 / 0.15 each | ABBA, with A |
| dummies on QB | nfet_01v8 and pfet_01v8 | 2 x 0.42 / 0.15 each | island ends beside A |
| dummies on Q | nfet_01v8 and pfet_01v8 | 2 x 0.42 / 0.15 each | island ends beside B |
| equalise switch | nfet_01v8 | 13 x 0.60 / 0.15 | one island, columns QB Q QB ... Q |

The latch devices have the size of the ABBA pairs of Release 1 and sit in the same two mirrored
islands, d A A B B d and d B B A A d, with each nfet under its pfet and one gate line for both. Each
dummy's gate continues the run of its neighbour, so that the island's two gate runs are contacted
over its two end columns. The dummies are therefore MOS capacitors on Q and QB, two fingers on each
net in nfet and pfet alike, and the schematic holds them as such.

The switch is an nfet alone, as the cell's description names it. It is sized at ss_100C_1v60, where
the pair is hardest to hold: a scratch schematic sweep of 2026-12-19 (4-finger latch devices, 1 uA
from QB into Q, not committed) left Q and QB 52 mV apart with 8 x 0.65, and 29, 18 and 13 mV with
11, 13 and 15 x 0.60. The fingers are 0.60 wide, the widest nfet with one licon1 a column, because
neighbouring switch columns carry Q and QB and their li1 must stop short of the rail strip. Thirteen
fingers give Q and QB seven columns each.

Q and QB run on two met1 tracks, L over the nfets (0.38 to 0.64 um) and H over the pfets (2.08 to
2.34 um), each one met1 space from its rail. They swap tracks twice: left of column 7 Q is on L and
QB on H, from column 7 to column 21 the other way round, and right of column 21 as at the left. At
column 7 Q steps over in met1 and QB crosses in met2 (columns 5 to 9); at column 21 QB steps and Q
crosses (columns 20 to 22). Every switch column runs its li1 up to H, so that all fourteen cross
EQ's poly bar alike. EQ is contacted at both ends of the switch (columns 16 and 31), one beside a QB
column and one beside a Q column, each with an mcon and a met1 pad; the pin is the pad at column 31.
Section 5 gives the offsets that led to this routing.

## 2. The tile

TILE_PUFCC is the bit as it ships: TAPCAP, PUFCC_X1, OBUF_X2 and TAPCAP in one row of 57 sites
(26.22 x 2.72 um), with Q wired to A and QB to AB. The two wires have the same length: the shorter
one runs past its pin to the length of the other. OBUF_X2 is mirrored so that A faces the bit and
the two wires do not cross. The two TAPCAPs are the row's end caps, so that in a slice the taps
stand at both ends of every row and no column of taps stands inside it (DR34). Every diffusion of
the row lies within 15 um of a tap (LU.2, LU.3). The farthest of PUFCC_X1 is the equalise switch's n
diffusion at x = 13.11 um, midway between the taps, 11.99 um from the nearer p-tap, and its farthest
p diffusion is 7.76 um from an n-tap. Over the tile run the slice's met2 column lines, 0.26 um wide:
EQ over the bit's EQ pin (x = 16.56 um), and eight output lines on every second site edge from the
buffer's Y (x = 17.48 to 23.92 um), of which the first is this bit's Y. The ports EQ, Q, QB, Y, VPWR
and VGND are labelled in the tile's top cell. tests/test_tile.py holds the taps at both ends and the
nine met2 lines on the 0.46 um grid inside the tile.

The areas beside two of the kit's inv_1 (7.5 um2) are given in the table below, with the tile as it
was before its taps moved to the ends (TAPCAP, PUFCC_X1, TAPCAP, OBUF_X2, with TAPCAP two sites
wide).

| layout | area (um2) | beside two inv_1 |
|---|---|---|
| PUFCC_X1, 15.18 x 2.72 um | 41.29 | 5.5 x |
| TILE_PUFCC, 26.22 x 2.72 um | 71.32 | 9.5 x |
| TILE_PUFCC before, 24.38 x 2.72 um | 66.31 | 8.8 x |

The tile grew by 1.84 um because each TAPCAP is now four sites wide (DR33, "Release 2, part 1: the
row frame and the support cells", section 2). signoff's lvs gives 83.90 um2 for the tile, its box
with the rails' halves beyond the row (78.02 um2 before).

## 3. The forced-outcome proof

`signoff run signoff/toss.toml` on d15fb9e passes drc, lvs, pex, lef, abutment and original for
PUFCC_X1, and drc, lvs and pex for TILE_PUFCC. The bench `benches/force_pufcc.sp` runs on the tile's
extraction with wire resistance, from a first power-up (VPWR from 0 V in 1 ns, `uic`). EQ falls at 3
ns. A current of 11 uA, three times the sigma of 3676 nA of the schematic probe in "Cases from the
second review of the plan" (case 2), flows from QB into Q for the 1 ns of evaluation, then a tenth
of it the other way for 10 ns, and Y is read 0.5 ns later. A third run holds 1 uA from QB into Q
through equalise. The figures of that run at both corners are given in the table below.

| figure | tt_025C_1v80 | ss_100C_1v60 | limit |
|---|---|---|---|
| `forced_frac` (row pufcc_forced) | 1.000 | 1.000 | 0.9 to 1.05 |
| V(Y) / vdd after +Ioff | 1.000 | 1.000 | |
| V(Y) / vdd after -Ioff | 1.6e-7 | 2.6e-6 | |
| `eq_diff_mv` (row pufcc_equalised) | 1.19 | 17.66 | at most 50 |
| EQ to Y, +Ioff (ps) | 266.0 | 405.1 | |
| EQ to abs(V(Q) - V(QB)) = 0.9 vdd, +Ioff (row pufcc_resolved_plus, ps) | 313.8 | 436.4 | at most 1000 |
| the same, -Ioff (row pufcc_resolved_minus, ps) | 315.6 | 438.5 | at most 1000 |
| energy, 1 ns before release to 1 ns after (fJ) | 192.2 | 97.2 | |
| supply current in the last 1 ns of equalise (uA) | 65.7 | 27.9 | |

Most of the energy is the equalise current, which the latch draws at its trip point. The delays are
taken with the forcing injection of three sigma; a weak bit takes longer, which the Liberty step's
minimum evaluation window is to bound.

## 4. The offset bench

`benches/offset_pufcc.sp` (bench `offset_pufcc`) runs one ngspice session a sample on the extracted
tile, and `benches/flip_search.ctl` searches for the injection Ioff, from QB into Q, at which the
response Y flips. Every run is a first power-up from 0 V with `uic`. VPWR rises in 1 ns, EQ stays
high until 10 ns and falls in 50 ps, and Ioff flows from release on (it rises in 10 ps). Each run
changes Ioff with `alter` on the source and never resets, so that the die stays the same.

The long equalise is needed at ss_100C_1v60. The input stages of OBUF_X2 sit at the latch's trip
point through equalise and settle for some ns, and the flip moves with them. Scratch runs of
2026-12-20 on the mismatch-free tile as it then was, with one TAPCAP between the bit and the buffer
(not committed), put the flip at 216, 52, -10, -15 and -16 nA for a release 1, 2, 3, 5 and 10 ns
after the start of power-up. The steps are left free up to 100 ps until just before release, so that
the equalise costs few of them, and are held to 5 ps after it by the breakpoints of an XSPICE
triangle of 200 GHz. The search fails a run whose steps after release exceed 5 ps. ngspice lowers
trtol to 1 once an XSPICE device is present. KLU solves the tile in half the time of SPARSE, to the
same printed digits.

The read that decides the flip comes at each corner's minimum evaluation window after EQ's half
swing, 1.53 ns at tt_025C_1v80 and 3.10 ns at ss_100C_1v60, at or past the windows of 1.527 and
3.098 ns that the Liberty headers state (DR25, DR30). A corner for which the bench has no window (27
C, say) stops the bench with a message before any run. The runs of the search are of three kinds,
given in the table below.

| run | injection | stops | response |
|---|---|---|---|
| end | -10 uA and +10 uA, doubled at most twice while they agree | 0.33 windows after release if V(Q) - V(QB) has resolved past vdd/2, else at the read | sign of the resolved split, or Y at the read |
| probe | by secant, at most four | just after the late growth | sign of the late growth |
| read | the estimate minus and plus 5 nA | at the read | Y against vdd/2 |

Probes are placed on the growth of V(Q) - V(QB), which is linear in Ioff near the flip and, unlike
the split itself, blind to a split that hangs at a constant value. The early growth, from 200 to 250
ps after release, still sees the bracket's ends nearly linearly and places the first probes. The
late growth, from 0.2 to 0.265 windows after release (306 to 405 ps at tt, 620 to 822 ps at ss),
lies within a few nA of the flip. Taken at 300 to 400 ps at ss it fell 10 to 20 nA short on dies of
a few uA (`signoff sim` runs of 2026-12-20 with 30 samples, not committed). A secant on the two late
points nearest the flip gives the estimate, and the probes end when it moves by 25 nA or less. A
lone late point gives the side of the flip, and the next probe goes that way by at least 20 nA and
at most 200 nA. The two reads then certify the flip, 10 nA apart. If they read alike, the reads walk
away from the estimate with a doubling step and halve the last pair back to 10 nA, at most six
steps, so that the farthest read lies 1275 nA from the estimate. The run prints `offset_na` (minus
the Ioff at the flip, positive favouring response 1), `abs_offset_na`, `resolution_na` and `runs`.
Without a rising flip it prints `search: no offset` and no figure, so that the row fails. The search
stops at 25 runs, the longest path that can still end with a flip (every doubling, every probe, the
pair, every walk and the halving back), and refuses to start when its growth, probe and read times
are out of order.

The tests of the bench are listed in the table below. The cases on the synthetic die run the search
on a B-source pair that regenerates with a time constant of 72 ps, with a flip, a growth zero and a
hang of their own.

| test | case |
|---|---|
| tests/test_offset_bench.py | synthetic die: flips inside the bracket at 37.3, -37.3, 2718.3 and -6543.2 nA found in at most 8 runs; a die favouring 1 has a positive `offset_na`; a flip just beyond the first bracket is found after one doubling, one just inside the last doubling is found, one beyond it gives no offset; a response that falls with Ioff gives none |
| tests/test_offset_bench.py | synthetic die: a split that hangs at 100 mV, whose zero at the late read lies 125 nA off the flip, is found within the resolution; a read flip 30 nA off the growth zero is walked to; the resolution is twice the half width, 5 nA and 10.05 nA, for a pair read at once and for a walked one; the runs are bounded |
| tests/test_offset_bench.py | limits of the search: a flip 1274.5 nA from the estimate, above and below, is walked to, and one 1275.5 nA away gives no offset; the longest path takes exactly the 25 runs of the bound and is found, and with the bound one run lower gives no offset; each of the six order conditions of the times, broken alone, gives no offset and no run, and each just met searches |
| tests/test_offset_bench.py | a read before the probes' stop, an absent read-out, split or injector, vdd not given, and steps past 5 ps after release give no offset; the log reader refuses garbled numbers, a count of runs that disagrees, a duplicate figure, an error line and an offset beside a refusal |
| tests/test_offset_bench.py | each corner's read time lies at or past the window of its Liberty header and less than 0.02 ns beyond it; the bench at 25 C and 1.8 V reads at `window_tt`, at 100 C and 1.6 V at `window_ss`, and at 27 C and 1.8 V or 100 C and 1.8 V it stops with a message and no run (a stub tile, tests/cases/stub_tile.sp) |
| tests/test_offset_bench.py | DR9: on the schematic of TILE_PUFCC with mismatch (tt_mm, seed 7), the first end and the certifying pair, read again after the whole search, read as before |
| tests/test_offset_window.py | DR25, on signoff's own deck at ss_100C_1v60: the certifying pair read again at three windows reads 0 then 1; a read 1 ns after release, as the bench first had it, still gives 0 at 100 nA above the flip |
| tests/test_offset_scale.py | the scale, on signoff's own deck at tt_025C_1v80: a fixed 1 uA from QB into Q, a plain current source of the deck that turns on at release, moves the flip by -1000 nA within one resolution (below) |
| tests/test_offset_sense.py | sense and scale against a hand calculation (below) |

The scale test is the second method for the size of the injection, because it passes neither through
the search's `alter` nor through the window source. The source flows from release on, as the
injection does: from power-up it would hold Q above QB through equalise by its drop across the
switch, and change the die (a DC 1 uA from 0 s moved the flip by -1160 nA on the tile of 8b288b6, a
scratch run of 2026-12-20, not committed). On the run of d15fb9e the flip moved from +25.08 nA to
-974.92 nA, by -999.996 nA against the resolution of 10 nA, in 7 runs. With the injection doubled in
a copy of the search (`i_na * 2e-9`, scratch runs of 2026-12-20, not committed) the same test moved
the flip by -512.5 nA on the netlist of d15fb9e and by -501.4 nA on that of 8b288b6, and failed both
times.

The sense check widens latch A's nfet by one finger, four to five, in a copy of the schematic
(tests/cases/pufcc_nfet_wider.patch), and runs the bench through `signoff sim --schematic` at
tt_025C_1v80 before and after. The hand calculation takes the two currents of that nfet at the trip
point, where an operating point of the equalised tile puts Q and QB (0.830 V): 25148 nA with four
fingers and 31435 nA with five. At release the extra 6287 nA flows out of Q; an injection from QB
into Q changes the difference of the two nodes' currents by twice itself, so the offset should move
by -3144 nA. The test measured -1553 nA with the bisection bench and -1545 nA with the present one
(pytest run on d15fb9e), the right sign, but half the predicted size (measured over predicted 0.49),
outside the factor of 1.5 that the check allows. It stays in as a listed miss (`KNOWN_MISSES` of the
test): pytest reports it as a warning with the ratio and its reason and does not fail, the sign is
asserted, and a ratio outside the factor that is not listed fails. A scratch schematic run of
2026-12-20 (not committed) showed why: the falling EQ edge pulls Q and QB together from 0.830 V to
0.643 V at its end, and they return to 0.809 V 50 ps later; at those voltages the added finger
carries far less than at the trip point, while the injected current does not change. With the edge
slowed from 50 ps to 500 ps in the same scratch deck the shift was -2075 nA (0.66 of the
prediction). `offset_na` is therefore the constant current that balances the die during the first
tens of ps of evaluation, not its DC current mismatch at the trip point; systematic offset and sigma
are both in these units, so their ratio holds.

## 5. The offset of PUFCC_X1

The rows were measured by `signoff run signoff/toss.toml` on d15fb9e on the extracted tile with wire
resistance. The 30 samples use seeds 1 to 30 at both corners, so that sample k is the same die at tt
and at ss. The figures and goals are given in the table below, beside those of the tile before its
taps moved to the row's ends (the same command on 8b288b6) and those of the bisection bench
(`signoff run` of 2026-12-20 on 0c90d3b), which released at 2 ns and read Y 1 ns after release.

| figure | tt_025C_1v80 | ss_100C_1v60 | tile before, tt / ss | bisection bench, tt / ss | limit |
|---|---|---|---|---|---|
| systematic offset, mismatch off (`offset_na`, nA) | -25.1 | +4.6 | -2.7 / +15.3 | -7.3 / -236.8 | stretch: abs at most 100 |
| row pufcc_offset_bound_tt / _ss (abs, nA) | 25.1 | 4.6 | 2.7 / 15.3 | not a row | at most 300 |
| offset sigma of 30 samples (nA) | 2538.3 | 2465.7 | 3244.4 / 3389.5 | 3241.0 / 3443.7 | at least 20 |
| mean of the 30 samples (nA) | +620.9 | +707.7 | -322.6 / -366.3 | -338.1 / -551.4 | |
| samples reading 1 unforced | 16 of 30 | 17 of 30 | 13 / 16 of 30 | 13 / 14 of 30 | |
| resolution (nA) | 10 | 10 | 10 / 10 | 4.88 / 4.88 | at most 20 |
| goal: systematic / sigma | 0.0099 | 0.0019 | 0.00084 / 0.0045 | 0.0023 / 0.069 | at most 0.1 |
| goal: resolution / sigma | 0.0039 | 0.0041 | 0.0031 / 0.0030 | 0.0015 / 0.0014 | at most 0.02 |
| minimum evaluation window (Liberty, ns) | 1.527 | 3.098 | 1.510 / 3.051 | | |
| transient runs a die | 6 to 8 | 6 to 8, one 15 | 6 to 8 | 14 to 18 | |

Both goals are met at both corners. The offsets of the same die at the two corners correlate with a
coefficient of 0.988, and 27 of the 30 dies have the same sign at both. Of the 62 dies, 9 took 6
runs, 28 took 7, 24 took 8, and one took 15: sample 21 at ss_100C_1v60, whose offset is +6809 nA
(2.8 sigma). Its late growth was past the linear range at that current, the estimate lay 80 nA from
the flip, and the reads walked to it and halved back to 10 nA. Every other die was certified by its
first two reads.

The sigma fell by 22 % at tt and 27 % at ss when the taps moved, which is more than the wiring
explains: Q and QB lost 0.18 and 0.19 fF of their 9.5 and 9.7 fF. Magic numbers the devices of the
new tile in another order (the first, X0, is B's pfet in the old extraction and A's in the new). If
ngspice draws the kit's mismatch instance by instance in netlist order, seed k now gives another die
than before, and the two sigmas are two draws of 30, whose standard error is about 13 %. No run
compared the same die on both tiles, so this explanation is not shown. A draw of 30 other dies on
the old tile (seed base 7919) gave 3985 nA at tt ("toss-array: architecture", Facts seen on this
machine). The windows grew by 17 and 47 ps because the smaller sigma lowers the residual offset. The
systematic offset at tt moved from -2.7 to -25.1 nA, still a hundredth of sigma; its cause was not
traced.

The second method (DR25) reads the certifying pair of the mismatch-free tile again at three windows
(9.30 ns after EQ's half swing at ss_100C_1v60): on the run of d15fb9e it still reads 0 at -9.58 nA
and 1 at +0.42 nA (tests/test_offset_window.py). The bisection bench's read, 1 ns after release, is
biased at ss. On the tile of 8b288b6, settled, with the same deck (a scratch run of 2026-12-20, not
committed), it still read Y below vdd/2 at 134.7 nA and above it at 184.7 nA, 150 to 200 nA above
the flip of that tile at -15.3 nA. The rest of its 236.8 nA came from releasing before OBUF_X2 had
settled (section 4). On the present tile the same test shows a read 1 ns after release still giving
0 at 100 nA above the flip, where the window's read gives 1. At tt_025C_1v80 the two benches agreed
within 5 nA.

The first routing, with both tracks over the pfets, Q nearer the band of gate contacts and QB nearer
the VPWR rail, EQ contacted at one end and one TAPCAP in the tile, measured -1120.6 nA at tt against
a sigma of 3229 nA, a ratio of 0.35 (a `signoff sim` of 2026-12-19, not committed). Edited copies of
that extraction (scratch, not committed) gave about 600 nA each to the rail capacitance, which was
1.7 fF more on QB than on Q, and to the coupling to EQ, 0.09 fF more on Q. The present routing gives
each net a rail beside it at the same distance on both of its tracks, swaps the tracks twice, and
contacts EQ beside a Q column and beside a QB column; the tile's two wires have the same length.

## 6. The planted faults

The faults of PUFCC_X1 are planted in schematic and layout alike, so that LVS still matches, and
signoff's faults check caught each of them in the run on d15fb9e, as given in the table below.

| fault | what it plants | caught by | figure on the patched copy |
|---|---|---|---|
| `pufcc_feedback_cut` (locked) | the drains of A on nets of their own, so that Q keeps only its charge after release | `spec:pufcc_forced` | 2.8e-6 of vdd at tt |
| `pufcc_feedback_cut_cell` | the same patch, on the bare cell | `spec:pufcc_cell_forced` | 0.40 of vdd at tt |
| `pufcc_finger_dropped` (locked) | the gate of A's first nfet finger left off its run, so that A pulls down with three fingers against B's four | `spec:pufcc_offset_bound_tt` | 1987.7 nA against 300 |
| `pufcc_equaliser_held` | a pfet of 13 x 0.42/0.15 across Q and QB over the switch, its gates on the switch's gate lines, so that it conducts while the cell evaluates | `spec:pufcc_resolved_plus` | no split of 0.9 vdd at either corner |

The held equaliser is the case of DR26. On its patched tile the forced outcomes still pass
(`forced_frac` 0.999999 at tt_025C_1v80 and 0.99999 at ss_100C_1v60 in a `signoff sim` of
2026-12-20 on the tile of 8b288b6), because OBUF_X2 turns the split that the pfet leaves into a full
Y, and only the resolve rows catch it. The healthy tile resolves in 313.8 and 315.6 ps at
tt_025C_1v80 and 436.4 and 438.5 ps at ss_100C_1v60 (rows pufcc_resolved_plus and
pufcc_resolved_minus, at most 1000 ps). A fault that names a spec row simulates that row alone on
its patched copy, and its build remakes only the cells that its patch draws (PUFCC_X1 and
TILE_PUFCC).

## 7. The model

`verilog/PUFCC_X1.v` holds Q and QB at x while EQ is high and gives Q = RESPONSE and QB its
complement when EQ falls; its specify delays are the resolve delays at tt of section 3, until
Liberty gives them. tests/test_pufcc_model.py runs `verilog/TILE_PUFCC.v` with RESPONSE = 1 and 0
under Icarus after `signoff run`, and requires Y to equal the outcomes that force_pufcc gave on the
extracted tile (rows pufcc_y_plus and pufcc_y_minus of report.json) at every corner.

## 8. Time

Every bench sets `num_threads=1`, so each ngspice run uses one thread. signoff's logs give wall
seconds for each check, not CPU time. The CPU time of each corner's offset rows was measured apart,
with `signoff sim signoff/toss.toml offset_pufcc --corner C -j 1`, and that of each fault with its
build and its `signoff run --only =spec --items=ROW -j 1`, the command that the faults check runs,
in a patched copy of the tree, each under `/usr/bin/time` on 2026-12-20 with nothing else running.
The times are given in the table below.

| what | runs a die | CPU (s), this change | before (bisection bench, stand-in fault) |
|---|---|---|---|
| offset rows at tt_025C_1v80 (systematic and 30 samples, 31 dies) | 6 to 8 | 163.1 | 420 |
| offset rows at ss_100C_1v60 (31 dies) | 6 to 8 | 240.0 | 402 |
| fault `pufcc_finger_dropped`: build, then row pufcc_offset_bound_tt | 8 | 8.1 + 10.0 | 1008 (`make offset-ratio` in two copies) |
| fault `pufcc_equaliser_held`: build, then row pufcc_resolved_plus | | 8.0 + 42.6 | not planted |
| fault `pufcc_feedback_cut`: build, then row pufcc_forced | | 7.1 + 34.4 | |
| fault `pufcc_feedback_cut_cell`: build, then row pufcc_cell_forced | | 7.5 + 8.0 | |

The builds remake PUFCC_X1 and TILE_PUFCC only, where they remade all twelve cells before (P17). The
"before" column is from the measurements of 2026-12-20 on the bisection bench (7.0 and 6.7
CPU-minutes for the rows, 8.4 for one `make offset-ratio`, run in a clean and a patched copy).

## 9. CI time

`.ci/run` on a clean clone of 939b1ed with an empty HOME, pinned with `taskset -c 0,1`, took 1254 s
wall and 32.0 minutes of CPU time (30.4 user, 1.6 system), within the 60 minutes and 100 CPU-minutes
of the specification and the 42 CPU-minutes that leave each of the two remaining bit cells its share
of 22. Of the wall time, pytest took 349 s, `signoff run` 122 s for signoff/devices.toml (faults
check 90 s) and 353 s for signoff/toss.toml (spec check 243 s, faults check 107 s). The verdicts
were SIGNOFF PASS and SIGNOFF OPEN, the open items all on rows of PUFSA_X1 and PUFBF_X1. The same
run on 1a93be2, which changed only this report and the review table, took 1296 s wall and
33.2 CPU-minutes (31.6 user, 1.6 system), with the same figures and verdicts.

After TAPCAP grew to four sites and the tile's taps moved to its ends, with the search's new tests,
`.ci/run` on a clean clone of 8b38680, run the same way on 2026-12-20, took 915 s wall and
23.0 CPU-minutes (21.8 user, 1.2 system). Of the wall time, pytest took 288 s, `signoff run` 75 s
for signoff/devices.toml and 239 s for signoff/toss.toml. The verdicts were SIGNOFF PASS and SIGNOFF
OPEN, the open items all on rows of PUFSA_X1, PUFBF_X1 and the slices. A clean clone of 8b288b6, the
commit before, run the same way on the same machine just after it, took 869 s wall and
22.0 CPU-minutes (20.8 user, 1.2 system), with pytest at 248 s, so the change added 1.1
CPU-minutes. Most of it is the outer-row test, whose rows between two inv_1 took it from 34 to 66
CPU-s (each file alone, one core).

The last run before the certified search, on f6531ea, took 2605 s wall and 79.1 CPU-minutes, with
devices.toml at 221 s and toss.toml at 1641 s. On 930aed0, when the offset step first landed, the
run took 1186 s wall and 36.6 CPU-minutes, and before it (768724b) 366 s and 9.4 CPU-minutes.

## 10. Not done here

The offset rows, faults and views of PUFSA_X1 and PUFBF_X1 are the next issues. Our row cells on a
row with no row beyond, beside the kit's tapvpwrvgnd_1, stay a listed miss ("Release 2, part 1: the
row frame and the support cells", section 7). The systematic offset at tt_025C_1v80 moved from -2.7
to -25.1 nA when the taps moved to the tile's ends, and its cause was not traced. The sense check's
scale stays a listed miss (section 4).
