# Release 2, part 2: PUFCC_X1 and its tile

## 1. The cell

PUFCC_X1 is a pair of cross-coupled inverters A (input QB, output Q) and B (input Q, output QB)
with an nfet switch between Q and QB, whose gate is EQ. While EQ is high the switch holds Q and QB
together at the inverters' trip point; when EQ falls the pair resolves to the state its mismatch
favours. The cell is a row cell of 32 sites on the frame of the support cells, and its devices are
given in the table below.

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

Q and QB run on two met1 tracks over the pfets (Q at 1.58 to 1.81 um, QB at 1.95 to 2.18 um). All
switch columns cross the band of gate contacts to their track, so that both nets cross EQ's poly bar
alike. Note that the routing is not mirror-symmetric: the QB track is nearer the VPWR rail, and one
gate contact of A reaches QB through the band at the switch's first column. The systematic offset
that this leaves is measured in the offset step.

## 2. The tile

TILE_PUFCC is the bit as it ships: PUFCC_X1, TAPCAP and OBUF_X2 in one row, with Q wired to A and QB
to AB. TAPCAP stands between the bit and its buffer, because at either end it would leave the far
end of the 23.0 um row more than 15 um from a tap (LU.2, LU.3, seen in a first drc run). OBUF_X2 is
mirrored so that A faces the bit and the two wires do not cross. Over the tile run the slice's met2
column lines, 0.26 um wide: EQ over the bit's EQ pin, and eight output lines on every second site
edge from the buffer's Y, of which the first is this bit's Y. The ports EQ, Q, QB, Y, VPWR and VGND
are labelled in the tile's top cell.

The areas beside two of the kit's inv_1 (7.5 um2) are given in the table below.

| layout | area (um2) | beside two inv_1 |
|---|---|---|
| PUFCC_X1, 14.72 x 2.72 um | 40.04 | 5.3 x |
| TILE_PUFCC, 23.0 x 2.72 um | 62.56 | 8.3 x |

signoff's lvs gives 73.6 um2 for the tile, its box with the rails' halves beyond the row.

## 3. Figures

`signoff run signoff/toss.toml` of 2026-12-19 passes drc, lvs, pex, lef, abutment and original for
PUFCC_X1, and drc, lvs and pex for TILE_PUFCC. The bench `benches/force_pufcc.sp` runs on the tile's
extraction with wire resistance, from a first power-up (VPWR from 0 V in 1 ns, `uic`). EQ falls at
3 ns. A current of 11 uA, three times the sigma of 3676 nA of the schematic probe in "Cases from the
second review of the plan" (case 2), flows from QB into Q for the 1 ns of evaluation, then a tenth of
it the other way for 10 ns, and Y is read 0.5 ns later. A third run holds 1 uA from QB into Q through
equalise. The figures at both corners are given in the table below.

| figure | tt_025C_1v80 | ss_100C_1v60 | limit |
|---|---|---|---|
| `forced_frac` (row pufcc_forced) | 1.000 | 1.000 | 0.9 to 1.05 |
| V(Y) / vdd after +Ioff | 1.000 | 1.000 | |
| V(Y) / vdd after -Ioff | 2.1e-7 | 2.7e-6 | |
| `eq_diff_mv` (row pufcc_equalised) | 1.21 | 17.50 | at most 50 |
| EQ to Y, +Ioff (ps) | 265.6 | 406.7 | |
| EQ to abs(V(Q) - V(QB)) = 0.9 vdd, +Ioff (ps) | 317.8 | 442.6 | |
| the same, -Ioff (ps) | 307.9 | 429.0 | |
| energy, 1 ns before release to 1 ns after (fJ) | 191.6 | 96.6 | |
| supply current in the last 1 ns of equalise (uA) | 65.2 | 27.6 | |

Most of the energy is the equalise current, which the latch draws at its trip point. The delays are
taken with the forcing injection of three sigma; a weak bit takes longer, which the Liberty step's
minimum evaluation window is to bound.

## 4. The planted fault and the model

The locked fault `pufcc_feedback_cut` (tests/faults/pufcc_feedback_cut.patch) gives the drains of A
nets of their own, one per island, in layout and schematic alike, so that LVS still matches and Q
keeps only its charge after release. signoff's faults check catches it on pufcc_forced; a `signoff
sim` of the patched copy at tt gave `forced_frac` 3.4e-6, since the tenth of the current after the
injection pulls the floating Q back down.

`verilog/PUFCC_X1.v` holds Q and QB at x while EQ is high and gives Q = RESPONSE and QB its
complement when EQ falls; its specify delays are the resolve delays at tt above, until Liberty gives
them. tests/test_pufcc_model.py runs `verilog/TILE_PUFCC.v` with RESPONSE = 1 and 0 under Icarus
after `signoff run`, and requires Y to equal the outcomes that force_pufcc gave on the extracted tile
(rows pufcc_y_plus and pufcc_y_minus of report.json) at every corner.

## 5. CI time

`.ci/run` on a clean clone of 768724b with an empty HOME, pinned with `taskset -c 0,1`, took 366 s
wall and 561 s of CPU time (514 s user, 47 s system). Of the wall time, `signoff run` took 162 s for
signoff/devices.toml, whose six faults each rebuild every layout in their copy, and 89 s for
signoff/toss.toml.

## 6. Not done here

The offset bench, the offset rows and goals of PUFCC_X1 and the finger-drop fault are the offset
step. Liberty of PUFCC_X1 and its place in the routed block are the Liberty step.
