# PUFCC_X1: the cell, its tile, the forced-outcome proof and the offset

Release 2, part 2 drew the cell and its tile; Release 3, part 1 added the offset bench and
measured the cell's layout-induced offset against its sigma, and rerouted the cell to meet it.

## 1. The cell

PUFCC_X1 is a pair of cross-coupled inverters A (input QB, output Q) and B (input Q, output QB)
with an nfet switch between Q and QB, whose gate is EQ. While EQ is high the switch holds Q and QB
together at the inverters' trip point; when EQ falls the pair resolves to the state its mismatch
favours. The cell is a row cell of 33 sites (15.18 x 2.72 um, 41.29 um2) on the frame of the
support cells, and its devices are given in the table below.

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
from QB into Q, not committed) left Q and QB 52 mV apart with 8 x 0.65, and 29, 18 and 13 mV with 11,
13 and 15 x 0.60. The fingers are 0.60 wide, the widest nfet with one licon1 a column, because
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

TILE_PUFCC is the bit as it ships: TAPCAP, PUFCC_X1, TAPCAP and OBUF_X2 in one row of 53 sites
(24.38 x 2.72 um), with Q wired to A and QB to AB. The two wires have the same length: the shorter
one runs past its pin to the length of the other. OBUF_X2 is mirrored so that A faces the bit and the
two wires do not cross. A tap at each side of the bit keeps every point of the row within 15 um of a
tap (LU.2, LU.3): with one TAPCAP between the bit and the buffer, the wider cell left the row's far
end beyond it. Over the tile run the slice's met2 column lines, 0.26 um wide: EQ over the bit's EQ
pin, and eight output lines on every second site edge from the buffer's Y, of which the first is this
bit's Y. The ports EQ, Q, QB, Y, VPWR and VGND are labelled in the tile's top cell.

The areas beside two of the kit's inv_1 (7.5 um2) are given in the table below.

| layout | area (um2) | beside two inv_1 |
|---|---|---|
| PUFCC_X1, 15.18 x 2.72 um | 41.29 | 5.5 x |
| TILE_PUFCC, 24.38 x 2.72 um | 66.31 | 8.8 x |

signoff's lvs gives 78.02 um2 for the tile, its box with the rails' halves beyond the row.

## 3. The forced-outcome proof

`signoff run signoff/toss.toml` of 2026-12-20 passes drc, lvs, pex, lef, abutment and original for
PUFCC_X1, and drc, lvs and pex for TILE_PUFCC. The bench `benches/force_pufcc.sp` runs on the tile's
extraction with wire resistance, from a first power-up (VPWR from 0 V in 1 ns, `uic`). EQ falls at
3 ns. A current of 11 uA, three times the sigma of 3676 nA of the schematic probe in "Cases from the
second review of the plan" (case 2), flows from QB into Q for the 1 ns of evaluation, then a tenth of
it the other way for 10 ns, and Y is read 0.5 ns later. A third run holds 1 uA from QB into Q through
equalise. The figures of that run at both corners are given in the table below.

| figure | tt_025C_1v80 | ss_100C_1v60 | limit |
|---|---|---|---|
| `forced_frac` (row pufcc_forced) | 1.000 | 1.000 | 0.9 to 1.05 |
| V(Y) / vdd after +Ioff | 1.000 | 1.000 | |
| V(Y) / vdd after -Ioff | 2.1e-7 | 2.7e-6 | |
| `eq_diff_mv` (row pufcc_equalised) | 1.19 | 17.74 | at most 50 |
| EQ to Y, +Ioff (ps) | 262.3 | 402.6 | |
| EQ to abs(V(Q) - V(QB)) = 0.9 vdd, +Ioff (ps) | 315.4 | 438.9 | |
| the same, -Ioff (ps) | 316.8 | 440.6 | |
| energy, 1 ns before release to 1 ns after (fJ) | 192.7 | 97.5 | |
| supply current in the last 1 ns of equalise (uA) | 65.7 | 27.9 | |

Most of the energy is the equalise current, which the latch draws at its trip point. The delays are
taken with the forcing injection of three sigma; a weak bit takes longer, which the Liberty step's
minimum evaluation window is to bound.

## 4. The offset bench

`benches/offset_pufcc.sp` (bench `offset_pufcc`) runs one ngspice session a sample on the extracted
tile. Every step is a first power-up from 0 V with `uic`: VPWR rises in 1 ns, EQ falls at 2 ns in
50 ps, a current Ioff flows from QB into Q from release to the read only (it rises in 10 ps from
release), and Y is read against vdd/2 at 1 ns after release. The search is `benches/probes/bisect.ctl`,
the bisection that the review probes used: both ends of a bracket of 10 uA are probed, the bracket
doubles at most twice while the ends agree, and twelve bisection steps follow. Each step changes Ioff
with `alter` on the source and never resets, so that the die stays the same. The run prints
`offset_na` (minus the Ioff at the flip: positive favours response 1), `abs_offset_na` and
`resolution_na`; with no flip in the last bracket it prints `bisect: no flip in the bracket` and no
offset, so that the row has no figure and fails. The resolution is 4.88 nA without a doubling and
19.53 nA after the last.

The tests of the search and their cases are listed in the table below.

| test | case |
|---|---|
| tests/test_probe_bisect.py | a flip inside the bracket, just outside it (found after one doubling), just inside the last doubling, beyond it (no offset); a response that falls with Ioff fails; the count of evaluations is bounded; a missing input or a failed evaluation is refused |
| tests/test_offset_bench.py | on the linear bench, a die that reads 1 unforced has a positive `offset_na` and one that reads 0 a negative one; with the bench's own bracket, doublings and steps, a flip after the last doubling is resolved to 19.53 nA, within the 20 nA of row pufcc_resolution, and one step fewer leaves 39.06 nA (DR6) |
| tests/test_offset_bench.py | DR9: on the schematic of TILE_PUFCC with mismatch (tt_mm, seed 7), the first step's injection and both final ends, probed again after the whole search, read as before |
| tests/test_offset_sense.py | sense and scale against a hand calculation (below) |

The sense check widens latch A's nfet by one finger, four to five, in a copy of the schematic
(tests/cases/pufcc_nfet_wider.patch), and runs the bench through `signoff sim --schematic` at
tt_025C_1v80 before and after. The hand calculation takes the two currents of that nfet at the trip
point, where an operating point of the equalised tile puts Q and QB (0.830 V): 25148 nA with four
fingers and 31435 nA with five. At release the extra 6287 nA flows out of Q; an injection from QB into
Q changes the difference of the two nodes' currents by twice itself, so the offset should move by
-3144 nA. The test measured -1553 nA, the right sign, but half the predicted size (measured over
predicted 0.494), outside the factor of 1.5 that the check allows. It stays in as a listed miss
(`KNOWN_MISSES` of the test). A scratch schematic run of 2026-12-20 (not committed) showed why: the
falling EQ edge pulls Q and QB together from 0.830 V to 0.643 V at its end, and they return to
0.809 V 50 ps later; at those voltages the added finger carries far less than at the trip point,
while the injected current does not change. With the edge slowed from 50 ps to 500 ps in the same
scratch deck the shift was -2075 nA (0.66 of the prediction). `offset_na` is therefore the constant
current that balances the die during the first tens of ps of evaluation, not its DC current
mismatch at the trip point; systematic offset and sigma are both in these units, so their ratio holds.

## 5. The offset of PUFCC_X1

The rows were measured by `signoff run signoff/toss.toml` of 2026-12-20 on the extracted tile with
wire resistance. The 30 samples use seeds 1 to 30 at both corners, so that sample k is the same die at
tt and at ss. The figures and goals are given in the table below.

| figure | tt_025C_1v80 | ss_100C_1v60 | limit |
|---|---|---|---|
| systematic offset, mismatch off (`offset_na`, nA) | -7.3 | -236.8 | stretch: abs at most 100 |
| offset sigma of 30 samples (nA) | 3241.0 | 3443.7 | at least 20 |
| mean of the 30 samples (nA) | -338.1 | -551.4 | |
| samples reading 1 unforced | 13 of 30 | 14 of 30 | |
| resolution (nA) | 4.88 | 4.88 | at most 20 |
| goal: systematic / sigma | 0.0023 | 0.069 | at most 0.1 |
| goal: resolution / sigma | 0.0015 | 0.0014 | at most 0.02 |

Both goals are met at both corners. The stretch row pufcc_systematic_ss is missed (236.8 nA against
100 nA), which gates nothing. The offsets of the same die at the two corners correlate with a
coefficient of 0.979, and 29 of the 30 dies have the same sign at both.

The first routing, with both tracks over the pfets, Q nearer the band of gate contacts and QB nearer
the VPWR rail, EQ contacted at one end and one TAPCAP in the tile, measured -1120.6 nA at tt against a
sigma of 3229 nA, a ratio of 0.35 (a `signoff sim` of 2026-12-19, not committed). Edited copies of
that extraction (scratch, not committed) gave about 600 nA each to the rail capacitance, which was
1.7 fF more on QB than on Q, and to the coupling to EQ, 0.09 fF more on Q. The present routing gives
each net a rail beside it at the same distance on both of its tracks, swaps the tracks twice, and
contacts EQ beside a Q column and beside a QB column; the tile's two wires have the same length.

The remaining offset at ss is in the wiring capacitance. The schematic tile reads -2.4 nA at
ss_100C_1v60 (a `signoff sim --schematic` of 2026-12-20). Scratch runs on edited copies of the
extraction of 2026-12-20 (not committed) read -246.6 nA with every wire resistance set to 0.01 ohm and
+26.9 nA with every wire capacitance removed. Of the wire capacitance, Q has 3.10 fF to VGND and 2.02
fF to VPWR, QB 2.34 fF and 3.01 fF, and Q and QB 3.43 fF between them. Removing the rail capacitance
alone read +46.4 nA, removing that between Q and QB -51.3 nA, and removing the coupling to EQ, to the
buffer's inner nodes or to Y left the offset within 10 nA. Adding 0.1 to 0.3 fF from Q to ground moved
it by only 20 nA a tenth of a femtofarad, and moving the second swap from column 21 to column 23, so
that each net runs on both tracks for nearly the same length, read -12.2 nA at tt and -227.1 nA at ss.
So no single imbalance of load explains the ss offset; it was not pursued further in this step.

## 6. The planted faults

The locked fault `pufcc_feedback_cut` (tests/faults/pufcc_feedback_cut.patch) gives the drains of A
nets of their own, one per island, in layout and schematic alike, so that LVS still matches and Q
keeps only its charge after release. signoff's faults check caught it on pufcc_forced in the run of
2026-12-20 (`forced_frac` 3.4e-6 at tt).

The locked fault `pufcc_finger_dropped` (tests/faults/pufcc_finger_dropped.patch) leaves the gate of
the first nfet finger of A unjoined from its run, so that it floats, and the schematic gives A's nfet
three fingers and a fourth whose gate is a net of its own; drc and lvs pass on the patched copy (a
`signoff run --only drc,lvs,pex` of 2026-12-20). Its locked form, fails = "goals:pufcc_offset_ratio_tt",
is refused by signoff 1.6c ("'goals' is not a check that can catch a fault"), and the row
toss:faults:pufcc_finger_dropped stays in signoff/pending with a reason starting 'tool:'. The fault
`pufcc_finger_dropped_ratio` of signoff/toss.toml plants the same patch and runs `make offset-ratio`,
the project's own check of the goal: `signoff sim` of offset_pufcc at tt_025C_1v80 with its 30 samples,
then `benches/offset_ratio.py`, which forms the goal's ratio from the rows in `values.csv` and the
goal's formula and bound in the locked limits. In the run of 2026-12-20 the clean copy gave 0.0023,
the goal's own figure, and the patched copy 0.763 (systematic +2058.1 nA, sigma 2697.8 nA), so the
fault was caught. tests/test_offset_ratio.py holds the check to a ratio just past 0.1 both ways, to
the rows' order, and to missing, garbled, duplicate and schematic rows, which it refuses.

## 7. The model

`verilog/PUFCC_X1.v` holds Q and QB at x while EQ is high and gives Q = RESPONSE and QB its
complement when EQ falls; its specify delays are the resolve delays at tt of section 3, until Liberty
gives them. tests/test_pufcc_model.py runs `verilog/TILE_PUFCC.v` with RESPONSE = 1 and 0 under Icarus
after `signoff run`, and requires Y to equal the outcomes that force_pufcc gave on the extracted tile
(rows pufcc_y_plus and pufcc_y_minus of report.json) at every corner.

## 8. Time

Every bench sets `num_threads=1`, so each ngspice run uses one thread. signoff's logs give wall
seconds for each check (report.json), not CPU time. The CPU time of each corner's offset rows was
measured apart, with `signoff sim signoff/toss.toml offset_pufcc --corner C -j 1` under bash `time`
on 2026-12-20, and the fault's command with `make offset-ratio` in a patched copy. The times are given
in the table below.

| what | runs | CPU (min) | wall in `signoff run` of 2026-12-20 |
|---|---|---|---|
| offset rows at tt_025C_1v80 (systematic, 30 samples) | 31 | 7.0 | spec check: 125 s for all rows |
| offset rows at ss_100C_1v60 (systematic, 30 samples) | 31 | 6.7 | in the 125 s above |
| fault pufcc_finger_dropped_ratio, `make offset-ratio` once | 31 | 8.4 | faults check: 163 s for all faults |

signoff runs the fault's command on a clean copy and on the patched one, so the fault costs about 17
CPU-minutes besides the builds of the two copies. The whole `signoff run signoff/toss.toml` took 289 s
wall and 30.7 CPU-minutes (user) on 8 cores. The CI times are in section 9.

## 9. CI time

`.ci/run` on a clean clone of 930aed0 with an empty HOME, pinned with `taskset -c 0,1`, took 1186 s
wall and 36.6 minutes of CPU time (35.5 user, 1.1 system), within the 60 minutes and 100 CPU-minutes
of the specification. Of the wall time, `signoff run` took 150 s for signoff/devices.toml and 910 s
for signoff/toss.toml, whose spec check took 384 s and faults check 524 s. Before the offset step
(768724b) the same run took 366 s wall and 9.4 CPU-minutes.

## 10. Not done here

Liberty of PUFCC_X1 and its place in the routed block are the Liberty step. The ss systematic
offset of 236.8 nA (the stretch row) is explained only in part (section 5).
