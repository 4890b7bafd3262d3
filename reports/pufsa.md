# PUFSA_X1: the cell, its tile, the forced-outcome proof and its views

## 1. The cell

PUFSA_X1 is a clocked sense-amplifier latch. Two precharge pfets pull Q and QB to VPWR while PRE_N
is low. With PRE_N high and CLK low the two nodes float at VPWR. When CLK rises, the tail nfet pulls
the common source TAIL of the cross-coupled nfets down, both outputs start to fall, and the
cross-coupled pair turns the difference of their currents into a full split: the loser falls to 0 V
and the winner returns to VPWR. The outcome holds while CLK stays high, and the next precharge clears
it. Precharge and tail are never on together in normal use, so the cell draws no static current.

Once CLK falls with PRE_N high, the tail is off and the losing node floats, so leakage lifts it. The
outcome is held for 100 ns with CLK low, the hold time. Within it the outcome can be read, or CLK can
rise again, which evaluates the held pair once more without a precharge. After it a precharge is
needed. A precharged pair is not affected, because both nodes float at VPWR.

The ports are given in the table below.

| port | direction | function |
|---|---|---|
| PRE_N | input | low: precharge Q and QB to VPWR |
| CLK | input | rising: evaluate; high: hold the outcome; low: hold it for the hold time |
| Q, QB | output | the bit and its complement, to OBUF_X2 |
| VPWR, VGND | supply | rails of the row |

The devices are given in the table below. Every device is L = 0.15 um. The sizes of the precharge and
the tail are set at ss_100C_1v60 in spec/template.toml ([pufsa]), with the figures of section 3.

| device | type | fingers x W (um) | placement |
|---|---|---|---|
| A (drain Q, gate QB) | nfet_01v8 on TAIL, pfet_01v8 on VPWR | 4 x 0.42 each | ABBA, two units of two fingers |
| B (drain QB, gate Q) | nfet_01v8 on TAIL, pfet_01v8 on VPWR | 4 x 0.42 each | ABBA, with A |
| dummies on QB and on Q | nfet_01v8 on TAIL, pfet_01v8 on VPWR | 2 x 0.42 each, a net | island ends |
| precharge of Q and of QB | pfet_01v8, gate PRE_N | 2 x 0.42 each | one group a net, VPWR Q VPWR |
| tail | nfet_01v8, gate CLK | 2 x 0.42 | VGND TAIL VGND |

The latch devices have the size of PUFCC_X1's and sit in the same two mirrored islands, d A A B B d
and d B B A A d, each nfet under its pfet with one gate line for both, so that the two bit cells
compare on equal devices. The nfet sources go to TAIL, a met1 track one space above the VGND rail
with an mcon on every source column of both islands and on the tail's drain column. The precharge
devices and the tail are the narrowest unmarked devices that meet their figures at the slow corner:
two fingers a side restore a discharged node to 0.99 vdd 775 ps after PRE_N falls, within the 1 ns
that the bench gives, and the two-finger tail splits the outputs by 0.9 vdd 241 ps after CLK rises
with the forcing injection, a quarter of the 1 ns of evaluation (section 3).

The cell is a row cell of 38 sites (17.48 x 2.72 um, 47.55 um2) on the frame of the other row
cells. From the left its columns hold CLK's contact (0), the tail (1 to 3), a shield on VPWR in poly,
li1 and met1 (4), the first island (6 to 12), the first twist (13), the second island (14 to 20),
PRE_N's first contact (22), the precharge of Q (23 to 25), the second twist (26), the precharge of
QB (27 to 29), PRE_N's second contact (30) and the two columns where Q and QB leave (32 and 34). The
latch's outer gates are QB's, so without the shield the CLK edge would couple into QB alone.

Q and QB run on two met1 tracks over the pfets, M on the pfets' licons and H one space below the VPWR
rail. Left of the first twist Q runs on M and QB on H, between the twists the other way round, and
right of the second twist as at the left; at each twist one net steps over in met1 and the other
crosses in met2. Each precharge group is tapped from H and lies under the other net's run on M, so
that PRE_N couples alike into both. Past the precharge each net goes down one track on an li1
column of its own, Q from M to L and QB from H to U, where U and L are mirror images about the
centre of the band, at the height of OBUF_X2's inputs.

## 2. The tile

TILE_PUFSA is the bit as it ships, built by the same code as TILE_PUFCC: TAPCAP, PUFSA_X1, OBUF_X2
mirrored so that its A faces the bit, and TAPCAP, in one row of 61 sites (28.06 x 2.72 um). Q drives
A and QB drives AB, and the shorter wire runs on past its pin to the other's length. The two TAPCAPs
are the row's end caps (DR34). The slice's met2 column lines run over the tile: PRE_N and CLK, each
with a via to its pin, and the eight output lines from the buffer's Y, the first of which is this
bit's Y. The ports PRE_N, CLK, Q, QB, Y, VPWR and VGND are labelled in the top cell. Every diffusion
lies within 15 um of a tap of its well (LU.2, LU.3): the farthest n diffusion, the last column of the
second island, is 10.52 um from a p-tap, and the farthest p diffusion, Q's precharge group, 12.82 um
from an n-tap.

The areas beside PUFCC_X1's and two of the kit's inv_1 (7.5 um2) are given in the table below.

| layout | size (um) | area (um2) | beside two inv_1 |
|---|---|---|---|
| PUFSA_X1 | 17.48 x 2.72 | 47.55 | 6.3 x |
| PUFCC_X1 | 15.18 x 2.72 | 41.29 | 5.5 x |
| TILE_PUFSA | 28.06 x 2.72 | 76.32 | 10.2 x |
| TILE_PUFCC | 26.22 x 2.72 | 71.32 | 9.5 x |

signoff's lvs gives 91.26 um2 for TILE_PUFSA (83.90 um2 for TILE_PUFCC), its box with the rails'
halves beyond the row, and its pex gives 17.14 fF of wiring in PUFSA_X1 and 28.75 fF in the tile.

Q and QB carry equal wiring. tests/test_wiring.py traces each net from its label through the drawn
shapes and compares the area on each conductor and the count of each contact kind, and a Q via
moved by one column fails it. Its figures are given in the table below, the same for Q and QB.

| layout | poly (um2) | li1 (um2) | met1 (um2) | met2 (um2) | licon1 | mcon | via |
|---|---|---|---|---|---|---|---|
| PUFSA_X1 | 2.3376 | 1.2155 | 3.9574 | 0.856 | 7 | 7 | 2 |
| TILE_PUFSA | 2.7558 | 1.2716 | 5.40205 | 0.856 | 8 | 8 | 2 |

The lengths on each track are not equal on their own (on M, Q runs 10 pitches and QB 11, on H 12
and 14), and the exits make up the difference, so the equality holds for each layer, not for each
track.

## 3. The forced-outcome proof

`signoff run signoff/toss.toml` on ed330e6 passes drc, abutment, lvs, pex, lef and original for
PUFSA_X1, and drc, lvs and pex for TILE_PUFSA. The bench `benches/force_pufsa.sp` runs on the tile's
extraction with wire resistance, from a first power-up: VPWR rises from 0 V in 1 ns with `uic`, PRE_N
is low until 2 ns and rises in 50 ps, and a gap of 5 ns follows with PRE_N high and CLK low. CLK
then rises, and a current of 24 uA flows from QB into Q for the 1 ns of evaluation, three times the
tile's schematic sigma at tt_025C_1v80 (7847 nA) and five times that at ss_100C_1v60 (4806 nA,
"Cases from the second review of the plan", section 6). A tenth of it then flows the other way for
10 ns, and Y is read 0.5 ns later. After the read CLK falls, PRE_N falls 0.1 ns later, and the
second precharge gives the restore time and closes the energy of the evaluation. The figures of that
run at both corners are given in the table below.

| figure | tt_025C_1v80 | ss_100C_1v60 | limit |
|---|---|---|---|
| `forced_frac` | 0.9999996 | 0.9999963 | 0.9 to 1.05 |
| `hold_min_frac`, least of Q and QB through the gap | 1.0373 | 1.0337 | at least 0.9 |
| `gap_supply_ua`, mean supply current in the gap (uA) | -0.064 | -0.034 | at most 5 |
| `resolve_plus_ps` | 189.7 | 241.4 | at most 1000 |
| `resolve_minus_ps` | 189.4 | 241.2 | at most 1000 |
| `eval_delay_ps`, CLK at vdd/2 to Y falling at vdd/2 | 217.6 | 317.5 | stretch |
| `energy_fj`, one evaluation with its precharge | 62.9 | 45.6 | stretch |
| `restore_ps`, PRE_N at vdd/2 to both nodes at 0.99 vdd | 587.1 | 774.8 | stretch |
| `hold_max_frac`, greatest of Q and QB in the gap | 1.0637 | 1.0641 | stretch |
| `y_plus_frac` / `y_minus_frac` | 1.0 / 3.8e-7 | 1.0 / 3.7e-6 | above / below 0.5 |

PRE_N's rising edge lifts the floating nodes 6.4 % above vdd through the precharge pfets' gates,
and they are still 3.4 to 3.7 % above it when CLK rises. As they settle they return charge to VPWR,
so the mean supply current in the gap is slightly negative. The bare cell's bench
`force_pufsa_cell` (each output loaded with 1 fF, read on Q) gives `cell_forced_frac` 0.9999998 at
tt_025C_1v80 and 0.9999919 at ss_100C_1v60, and a mean supply current in the gap of 0.053 and
0.063 uA. It stands in for logic and arcs in signoff, as PUFCC_X1's does.

The energy of one evaluation is taken from VPWR over the 1 ns of evaluation and the 1 ns after
PRE_N falls again, so it holds the recharge of the discharged node. PUFCC_X1's figure, 192.2 fJ at
tt_025C_1v80 in the same run, runs from 1 ns before release to the end of its evaluation and is
mostly the current of its equalised latch. PUFSA_X1 needs a third of that, because no current flows
while it waits.

A latch that is held back while it evaluates still steers Y through OBUF_X2, so `forced_frac` alone
misses it (DR26). On the tile's schematic, an nfet of 2 x 0.42/0.15 across Q and QB with its gate on
CLK left Q and QB at 1.122 V and 0.537 V at the end of evaluation at tt_025C_1v80, yet
`forced_frac` read 0.9999998. No resolve figure was printed at either corner, so the resolve rows
fail such a cell (scratch runs of the bench's development with `signoff sim --schematic`, not
committed).

The hold time of section 1 rests on `tests/cases/pufsa_hold.sp`, run on the tile's extraction with
wire resistance. PRE_N and CLK each come through a kit buf_2 and an EVDRV_X2, as in the routed
block, and Y drives the D pin of a kit sdfrtp_1. The sequence is that of `force_pufsa` with 24 uA
from Q into QB, scaled by V(CLK) / vdd and floored at zero so that nothing flows while CLK is low.
CLK falls 3 ns after it rose and stays low for 1 us. Of tt, ss and ff at -40, 25 and 125 C and at
1.62, 1.8 and 1.98 V, only ff at 125 C loses the outcome within the microsecond, and tt at 125 C
lifts the losing node to 0.32 vdd (scratch runs of the deck of b67fdfa, not committed). The figures
at ff and 125 C are given in the table below (scratch runs of the deck of 029c24f, not committed).

| figure | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|
| Y past vdd/2, after CLK falls (ns) | 384.5 | 369.5 | 358.6 |
| losing node 99 ns after CLK falls (of vdd) | 0.155 | 0.161 | 0.162 |
| Y after a second CLK rise 99 ns after the fall (of vdd) | 9.9e-5 | 1.1e-4 | 1.2e-4 |

Over 12 dies with mismatch at ff, 125 C and 1.98 V (the kit's ff_mm section, seeds 1 to 12, scratch
runs of the deck of b67fdfa, not committed), Y was lost 275 to 465 ns after CLK fell, so the hold
time leaves a factor of 2.75 to the earliest. The 1.8 V and 1.98 V points run in CI in
`tests/test_pufsa_hold.py` beside the Verilog model on the same sequence. A model that shows a bit
at a read where Y is not within 0.1 vdd of that bit's rail fails. At 1.98 V the tile must also read
the bit up to the hold time, and after the second rise CLK must be high and the losing node back
below 0.1 vdd. With CLK held low after the precharge instead, Q and QB stay within 0.1 % of VPWR for
1 us at ff, 125 C and 1.98 V (scratch run, not committed).

## 4. The planted fault

`tests/faults/pufsa_pre_clk_swap.patch` swaps PRE_N and CLK on the devices of PUFSA_X1 in the
generator and in both schematics, so that LVS passes on the patched copy (16 of 16 items). The
precharge then turns on while CLK is low and the tail while PRE_N is high, so both conduct through
the gap and the latch decides there. signoff's fault check on ed330e6 caught it as the table below
gives.

| fault | caught by | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| `pufsa_pre_clk_swap` (locked) | `spec:pufsa_gap_current` | 134.7 uA | 86.3 uA |
| `pufsa_pre_clk_swap_cell` | `spec:pufsa_cell_gap_current` | 147.7 uA | 91.6 uA |

Run on the swapped schematic netlists with `signoff sim` before the layout was drawn, the benches
finished and printed every figure, with `hold_min_frac` at 0.16 and 0.22 and `forced_frac` at 0,
so the rows fail and the run does not crash (DR1).

## 5. Liberty and Verilog

PUFSA_X1 is characterised on the netlist of `signoff extract` at both corners ("Release 2,
part 3: Liberty of the row cells", section 4). Its arcs run from CLK rising to Q and to QB, with
`timing_type : rising_edge` and CLK marked as a clock. Only the losing output makes a transition,
so each arc holds `cell_fall` and `fall_transition`; the winner dips to 48 % of vdd before it
returns, so each delay runs from CLK at 50 % to the output at 20 %. The typical delay is taken at an
injected offset of 1 sigma, and the maximum at the residual offset at which a 32-bit block holds an
unresolved bit with probability 1e-6, extrapolated on t0 + tau ln(1/offset). Sigma is the tile's
schematic Monte Carlo (7847 and 4806 nA) until the offset rows measure the extracted tile. The
figures of `make lib` on 244a3b3 are given in the table below (0.05 ns CLK slew, 1 fF on each
output).

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| Q fall at 1 sigma, delay / transition (ps) | 137.8 / 103.7 | not taken |
| Q fall at the residual offset, delay (ps) | 1000.2 | 2045.9 |
| minimum evaluation window, over the table (ns) | 1.159 | 2.373 (published) |
| capacitance of PRE_N (fF) | 2.89 | 2.85 |
| capacitance of CLK (fF) | 1.63 | 1.55 |

The published minimum evaluation window of PUFSA_X1 is 2.373 ns, against PUFCC_X1's 3.098 ns. Both
hold at the characterised corners and fail at ss and -40 C. tests/test_puf_arcs.py compares the Q
fall at the residual offset at ss_100C_1v60 with a second simulation; its result is given in
"Release 2, part 3: Liberty of the row cells", section 5.

`verilog/PUFSA_X1.v` is generated with the Liberty: PRE_N low and CLK low give Q = QB = 1, and CLK
rising while PRE_N is high gives Q = RESPONSE and QB = !RESPONSE. The outcome is kept while CLK is
high and for the hold time (localparam HOLD_NS) once CLK has fallen, and a CLK rise within it
evaluates again. Q and QB read x after the hold time, after PRE_N low while CLK is high, and after a
CLK rise from either, until the next precharge. Its specify block holds the typical fall of the
tt_025C_1v80 table (0.138 ns). `verilog/TILE_PUFSA.v` places it with its taps and OBUF_X2.
tests/test_pufsa_model.py runs both models in Icarus through the bench's sequence with RESPONSE = 1
and 0 and compares Y with `y_plus_frac` and `y_minus_frac` of signoff's report. On the report of
ed330e6 both cases pass at both corners: RESPONSE = 1 gives Y = 1 where the tile read 1.0 of vdd,
and RESPONSE = 0 gives Y = 0 where it read 3.8e-7 and 3.7e-6 of vdd.

## 6. The routed block

The routed block holds PUFSA_X1 with its OBUF_X2, an EVDRV_X2 on each of PRE_N and CLK and a fifth
capture flop, beside the four PUFCC_X1 bits ("The routed block"). signoff's routed check on ed330e6
passes with 9 items, PUFSA_X1 among the cells used as now drawn.

## 7. What stays open

The offset rows of PUFSA_X1 (systematic offset and sigma on the extracted tile at both corners, the
resolution, their goals, bound rows and finger-drop fault) are the next step and stay in
signoff/pending. Three things seen here bear on them.

- The bare cell's characterisation (`make lib` on 244a3b3) flips at 117 to 448 nA at tt_025C_1v80
  and 97 to 288 nA at ss_100C_1v60 (an offset of the same size, favouring 0), the more the faster
  CLK rises. A scratch
  bisection on the extracted tile (mismatch off, not committed) flipped at 315 nA at tt and 198 nA
  at ss. Both are below 0.1 of the schematic sigma but above the 100 nA of the stretch rows. On an
  earlier form of the layout, equal coupling of Q and QB to every net still left about 350 nA, and
  a VGND rail without resistance brought it to 95 nA, so the tail's current through the rail between
  the tail at the cell's left end and the tile's supply label is the likely cause.
- The floating nodes move apart in the gap on a mismatched die: on seed 1 of the schematic Monte
  Carlo V(Q) - V(QB) was 18.5 mV after 5 ns and 24.1 mV after 10 ns with no injection, and a 10 ns
  gap moved that die's flip by 0.055 sigma at both corners (scratch runs). DR21's test of two gap
  lengths will see this.
- The extracted cell regenerates about half as fast as its schematic (tau 52 to 60 ps in `make lib`
  on 244a3b3 against 28 to 37 ps in the schematic stand-in run on 61dc710, at tt_025C_1v80), which
  the 17 fF of wiring that the equal routing of Q and QB costs would explain; no run has split the
  wiring's share from the devices'.
