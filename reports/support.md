# Release 2, part 1: the row frame and the support cells

## 1. The row frame

Every row cell of toss-array stands on the kit's unithd site, 0.46 um wide and 2.72 um tall, and is
a whole number of sites wide. `toss/cells/frame.py` draws the frame from spec/template.toml, and
the generators of the cells place their devices through the finger templates. The heights of the
frame are given in the table below (y in um from the cell's lower edge).

| layer or row | y | reason |
|---|---|---|
| VGND rail, met1 0.48 | -0.24 .. 0.24 | centred on the edge, shared with the row below |
| li1 strip and mcons on VGND | -0.085 .. 0.085 | mcons at the site centres, where the kit's cells have theirs |
| nfet diffusion | 0.235 .. at most 0.885 | the kit's lower edge; the upper edge leaves licon.14 to the gate contacts |
| nsdm, full width | 0 .. 1.015 | the kit's logic cells' edge |
| gate contacts (licon1) | 1.075 .. 1.245 | licon.9 (0.11) below the psdm |
| npc, full width | 0.975 .. 1.345 | licon.15 around the gate contacts |
| nwell, full width | 1.305 .. 2.72 | the kit's lower edge; the upper edge is the cell's |
| psdm, full width | 1.355 .. 2.72 | the kit's logic cells' edge |
| pfet diffusion | 1.485 .. at most 2.16 | difftap.8 inside the nwell; hvtp.4 (0.18) below the hvtp band |
| hvtp band, full width | 2.34 .. 2.72 | see below; over no device of ours |
| li1 strip and mcons on VPWR | 2.635 .. 2.805 | as on VGND |
| VPWR rail, met1 0.48 | 2.48 .. 2.96 | shared with the row above |

The nwell's lower edge is the kit's 1.305, so that the nwell of a kit cell beside one of ours
continues without a step. The S/D columns lie on the site edges from one site in, so every diffusion
stands 0.315 um inside its cell. The gate of an nfet and the pfet above it is one poly line, contacted
in the middle band over a source column, which crosses no wire there. Drains cross the band in li1,
and ports are met1 pads over mcons.

Three parts of the frame were forced by the first abutment runs with the kit's cells (design review
P6, P7, P8). The kit's hd cells draw hvtp from 1.25 um to their VPWR edge, and two of them placed
corner to corner around one of ours left their hvtp touching at a point. Every row cell of ours
therefore draws an hvtp band 0.38 um tall (hvtp.1) along VPWR, over none of its own pfets, which stay
`pfet_01v8` and end 0.18 um below it. A pfet is then at most 0.675 um wide. Rail mcons on our source
columns at the site edges stood 0.06 um from the kit's at the site centres across a shared rail, so
the rails carry li1 strips with mcons at the site centres, and drain li1 stops at its licons to clear
the strip. TAPCAP's 0.19 um implant bands were too narrow alone (nsd.2, psd.2), so TAPCAP draws each
band 0.38 um tall of the band's own implant, inside the cell.

## 2. The cells

The four support cells are listed below with their devices; all are `nfet_01v8` and `pfet_01v8`,
L = 0.15 um.

| cell | circuit | devices (W in um) | sites | LEF class |
|---|---|---|---|---|
| TAPCAP | n-tap to VPWR, p-tap to VGND, end cap | none | 4 | CORE WELLTAP |
| TIE | HI from a pfet whose gate is LO, LO from an nfet whose gate is HI | n 0.42, p 0.42 | 4 | CORE |
| EVDRV_X2 | A to Y, two inverters | input n 0.42, p 0.64; output 3 x n 0.435, 3 x p 0.665 | 8 | CORE |
| OBUF_X2 | A to Y as EVDRV_X2; AB into a mirrored replica of both stages | twice EVDRV_X2's | 16 | CORE |

The input stage of the buffers has the kit's buf_2 sizes, and the output stage the same totals as
buf_2's 2 x 0.65 and 2 x 1.0 um, in three fingers because of the hvtp band. The two stages are
separate diffusion islands one column apart, since each gate contact needs a free source column beside
its gate. OBUF_X2 is mirror-symmetric about its centre on every layer but the pin shape of Y; the
replica's output carries the same via pad without a pin. There is no decoupling in TAPCAP: its four
sites hold only the tap column, in the middle. TAPCAP is four sites wide, where one would hold the
taps, because a block's row can end on an outer VPWR rail (a macro's halo ends rows too), and there
the nwell overhangs of two kit cells on either side of a narrower TAPCAP leave a notch under the
1.27 um of nwell.2a: 0.54 um over two sites, 1.46 um over four (DR33, section 7).

The areas beside the kit's cells are given in the table below, from lvs of `signoff run
signoff/toss.toml` on 2026-12-19, and for TAPCAP of four sites on d15fb9e.

| cell | area (um2) | kit cell | kit area (um2) | ratio |
|---|---|---|---|---|
| TAPCAP | 5.00 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.25 | 4.0 |
| TIE | 5.00 | sky130_fd_sc_hd__conb_1 | 3.75 | 1.33 |
| EVDRV_X2 | 10.01 | sky130_fd_sc_hd__buf_2 | 5.00 | 2.0 |
| OBUF_X2 | 20.02 | sky130_fd_sc_hd__buf_2 | 5.00 | 4.0 |

The cells are larger than the kit's because they are drawn to the periphery rules (no standard-cell
marker), the pfets are limited by the hvtp band, the buffer's stages need a break between them, and
OBUF_X2 carries its replica.

## 3. Sign-off

`signoff run signoff/toss.toml` ends SIGNOFF OPEN (2026-12-19). The checks of the support cells give
the results below.

| check | result |
|---|---|
| drc | pass for all four, row cells between TAPCAPs |
| abutment | pass, "no violation on 84 side-by-side junctions in 13 rows", with three kit cells |
| lvs | pass ("4 devices and 4 ports match" for EVDRV_X2, 8 and 5 for OBUF_X2, 2 and 4 for TIE, 0 and 2 for TAPCAP) |
| pex | pass |
| lef | pass, 12 of 12 items (size, pins, cover) |
| original | pass for TIE, EVDRV_X2 and OBUF_X2; TAPCAP has no device and is not compared |
| rebuilt | pass, the committed lef/*.lef equal the LEF just written by toss/views/lef.py |
| open | routed, logic, liberty, arcs (no Liberty yet), and the PUFCC and PUFSA rows, goals and faults |

## 4. Delay and energy beside buf_2

The bench `benches/drive.sp` drives EVDRV_X2, OBUF_X2 (AB held low) and the kit's buf_2 from one
ramp of 53.13 ps (20 to 80 %) into 12.5672 fF each, a grid point of the kit's Liberty table for buf_2.
The figures are on the netlists that signoff extracts, the kit's cell included, from the stretch rows
of `signoff run signoff/toss.toml` on 2026-12-19. Delays are from the input at vdd/2 to the output at
vdd/2, and the energy is that of one rise and one fall from each cell's own supply, the load's CV2
included.

| figure | EVDRV_X2 | OBUF_X2 | buf_2 |
|---|---|---|---|
| rise delay, tt_025C_1v80 (ps) | 117.4 | 117.4 | 132.9 |
| fall delay, tt_025C_1v80 (ps) | 135.1 | 135.1 | 158.1 |
| energy, tt_025C_1v80 (fJ) | 73.0 | 73.0 | 70.6 |
| rise delay, ss_100C_1v60 (ps) | 172.4 | 172.4 | 198.8 |
| fall delay, ss_100C_1v60 (ps) | 194.4 | 194.3 | 230.5 |
| energy, ss_100C_1v60 (fJ) | 58.4 | 58.4 | 56.2 |

Our buffers are 12 to 16 % faster than buf_2 and take about 3 % more energy. Note that their pfets
are `pfet_01v8`, where buf_2's are `pfet_01v8_hvt`.

Two checks stand beside these figures (tests/test_drive_hand.py). The bench's own buf_2 against the
kit's Liberty at the same grid point gives 132.87 ps against 129.45 ps (rise, +2.6 %) and 158.09 ps
against 143.57 ps (fall, +10.1 %); the test allows 15 %, which a swapped edge (+22 %) or a factor of
2 breaks. The hand figure C x (vdd/2) / I for EVDRV_X2's fall, with C = 12.567 fF of load and 0.653 fF
extracted on Y and I = 577.09 uA from the three output nfets at vgs = vds = 1.8 V, is 20.62 ps against
135.12 ps simulated, a ratio of 6.55. It covers the output stage only, with a step on its gate, while
the bench adds the input stage (about 74 ps from A to n1), the slow rise of n1 and the drain
junctions; the test bounds the ratio to 5 to 8, which catches a factor of 2 in C, I or the delay.

## 5. The replica load of OBUF_X2 (DR20)

A schematic probe (run 2026-12-19-dr20, `make probes-dr20 RUN=...`, mismatch off) drove OBUF_X2
from the PUFCC-like pair of "Cases from the second review of the plan" with Q on A and QB on AB, Y into
5 fF, and compared the replica with a bare dummy gate (an nfet 0.42 and a pfet 0.64 whose drains and
sources are tied to their rails). The offsets are given in the table below, with the probe's tt sigma
of 3676 nA.

| corner | replica (nA) | bare dummy gate (nA) | shift (nA) | shift (tt sigma) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.3 | 10.1 | 9.8 | 0.003 |
| ss_100C_1v60 | -0.9 | -21.7 | -20.8 | -0.006 |

The replica with Q on AB and QB on A gave -0.3 nA at tt, the mirror of +0.3 nA within the search's
resolution of 0.61 nA. The shift is far below the one sigma that DR20 estimated: at the speed of the
decision the live input stage loads its input hardly more than a bare gate. The bench does see a load
imbalance (2 fF more on Q alone moved the offset by -403 nA at tt and +634 nA at ss in scratch runs of
the same day, not committed), so the replica is kept. The probe's netlist carries no junction areas.

## 6. CI time

`.ci/run` on a clean clone of b985955 with an empty HOME, pinned with `taskset -c 0,1`, took 248 s
wall and 394 s of CPU time (356 s user, 38 s system). Of the wall time, `signoff run` took 120 s for
signoff/devices.toml and 16 s for signoff/toss.toml.

## 7. Rows with no row beyond (DR28)

signoff's abutment check puts every row cell beside five kit cells (nand2_1, dfxtp_1, fill_1,
tapvpwrvgnd_1 and inv_1, listed in `library.abuts`) and passes, "no violation on 155 side-by-side
junctions in 17 rows" (`signoff run signoff/toss.toml` on d15fb9e). Its arrangement has VGND on
both outer rails and no tapvpwrvgnd_1 on either outer row (build/signoff/toss/abutment/placed.gds),
so it never judges one of our cells beside that tap on an outer row, nor TAPCAP between two kit
cells under an outer VPWR rail. A block's outer rows are not only its core's first and last: every
row that a macro and its halo cut ends on an outer rail too.

The project's own check stands in there. tests/cases/outer_rows.py places each row cell on a single
row, both flips, and on the outer rows of two-row stacks, in two kinds of row: between the kit's
tapvpwrvgnd_1 and inv_1, and between two inv_1. tests/test_outer_rows.py runs the kit's KLayout deck
(sky130A_mr.drc) on the result. The markers of the pytest run on d15fb9e are given in the table
below, with those of TAPCAP two sites wide (a scratch copy of the tree with `row.tapcap_sites` at 2,
not committed).

| cell | beside the tap: nsdm.2 | psdm.2 | nwell.2a | between two inv_1 |
|---|---|---|---|---|
| TAPCAP, four sites | 16 | 16 | 0 | clean |
| TAPCAP, two sites | 16 | 16 | 16 | 8 nwell.2a |
| TIE, EVDRV_X2, OBUF_X2, PUFCC_X1, each | 16 | 16 | 0 | clean |
| the kit's nand2_1 in the same place | 0 | 0 | 0 | clean |

The implant markers lie at each junction with the kit's tap. The kit's implants go on 0.19 um past
its rails while ours stop on the cell boundary, so the two meet over a neck of 0.19 um (for example
nsdm.2 between (0.46, 10.25) and (0.46, 10.44) on a single flipped row). A drawing inside the
boundary cannot widen the neck, and cutting our bands back from the side edges would leave notches
of 0.19 um on the inner rows, where DR5 put the bands. These are listed misses of the test, and the
row `release2:outer_rows` of signoff/pending keeps the case open. A block that holds our cells
therefore takes TAPCAP as its tap cell, never tapvpwrvgnd_1 (README, flow/config.mk).

The nwell markers of the two-site TAPCAP were the kit's nwell overhangs, 0.19 um past VPWR and past
the cells' sides, 0.54 um apart over TAPCAP against the 1.27 um of nwell.2a (for example the edge
pair (4.41, 25.69) to (3.87, 25.88)). Over four sites they are 1.46 um apart, and the rows between
two inv_1 are clean (DR33).

## 8. Not done here

Liberty, the routed block and the Verilog models' specify delays are the next step. The PUF cells,
their tiles and their rows are open in signoff/pending.
