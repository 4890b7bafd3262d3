# Release 2, part 3: Liberty of the row cells

## 1. Characterisation

The Liberty files `lib/toss__tt_025C_1v80.lib` and `lib/toss__ss_100C_1v60.lib` are written by
`toss/char` (`make lib`, then `make views` to commit them) from ngspice runs on the netlists that
`signoff extract` writes, which are the netlists that signoff's arcs check simulates. The models are
the kit's combined library at the corner's process section. Each ngspice session runs one thread,
holds one cell at one corner and steps through its table points with `alter`, and the sessions run in
parallel over the cores. Signoff's rebuilt check holds the committed files equal to the ones just
built, within its 1 %.

Delays run from 50 % to 50 % of vdd and transitions from 20 % to 80 %, with a straight input ramp,
as in the kit's own files. The tables of EVDRV_X2 and OBUF_X2 use the kit's grid of
sky130_fd_sc_hd__buf_2 (7 slews from 0.01 to 1.5 ns, 7 loads from 0.0005 to 0.316 pF), so both
can be read at the same points. The quantities are defined in the table below.

| quantity | definition |
|---|---|
| delay, transition | at each grid point, the slower side state of the other inputs (AB of OBUF_X2 low or high) |
| internal energy | supply energy of the edge, less the leakage over the window and, on a rise, the load's C vdd^2 |
| pin capacitance | charge that the input's source delivers on a rise (returns on a fall) over vdd, at 0.0531 ns with 0.0043 pF on each output |
| leakage | supply power at the operating point, for every input state, and their mean |
| input energy (AB) | supply energy of an AB edge that switches no output, less leakage, at the slower side state |

TIE carries its constant functions and leakage, and TAPCAP its area and supplies only. The leakage
and internal energy of PUFCC_X1 are not characterised, since its equalised state draws a static
current (65.7 uA in the tile at tt_025C_1v80, row `pufcc_equalise_current`) that is no leakage.
PUFSA_X1 carries none either, as signoff's liberty check asks for neither.

## 2. EVDRV_X2 and OBUF_X2 beside buf_2

The table below gives one point of each corner's tables, 0.0531 ns of input slew and 0.0126 pF of
load (the point of the drive bench), from `make lib` of 2026-12-20, beside the kit's Liberty of
sky130_fd_sc_hd__buf_2 at the same point. Energy is the internal rise plus fall energy.

| figure | EVDRV_X2 tt | OBUF_X2 tt | buf_2 tt | EVDRV_X2 ss | OBUF_X2 ss | buf_2 ss |
|---|---|---|---|---|---|---|
| rise delay (ps) | 117.4 | 117.4 | 129.4 | 172.4 | 172.4 | 263.6 |
| fall delay (ps) | 135.1 | 135.1 | 143.6 | 194.4 | 194.3 | 298.2 |
| rise transition (ps) | 63.9 | 63.9 | 71.3 | 88.3 | 88.3 | 157.6 |
| fall transition (ps) | 46.9 | 46.9 | 45.7 | 73.1 | 73.1 | 107.0 |
| capacitance of A (fF) | 1.81 | 1.82 | 1.73 | 1.77 | 1.78 | 1.69 |
| internal energy (fJ) | 32.3 | 32.3 | 27.8 | 26.2 | 26.2 | 23.4 |
| leakage, mean (nW) | 0.44 | 0.88 | 0.0039 | 3.02 | 6.03 | 5.62 |
| area (um2) | 10.01 | 20.02 | 5.00 | 10.01 | 20.02 | 5.00 |

The kit's ss figures come from its own characterisation of the layout with its wiring, and ours from
the extracted netlist. At ss_100C_1v60 the extracted buf_2 itself reads 198.8 ps and 230.5 ps in the
drive bench (row `buf2_rise_delay`, `buf2_fall_delay`), so most of the gap to the kit's table lies
between the two characterisations, not between the cells. The kit's tt leakage of buf_2 is two
orders below that of our cells at tt but close to it at ss, where our figures rise sevenfold.

## 3. PUFCC_X1: evaluate arcs and the minimum evaluation window

PUFCC_X1 has no logic function. Its Liberty arcs run from EQ falling to Q and QB (non-unate), over
EQ slews of 0.05 and 0.25 ns and loads of 1 and 4 fF on each of Q and QB. Q starts at the latch's
trip point near vdd/2, where a falling output never crosses 50 %, so each delay runs from EQ at 50 %
to the output at 80 % (rise) or 20 % (fall), and each transition is the 65 to 80 % (35 to 20 %) time
times four. A current injected from QB into Q from the start of release sets the net offset of the
bit. Every run is a first power-up from 0 V with uic at a fixed step of 2 ps, since the flip point
moves with the step. One ngspice session per corner holds all four table points, because loading
the kit's models costs about 10 CPU-s a session.

The typical delay (the tables of tt_025C_1v80) is taken at one sigma from the flip point, the
injection at which the bit flips. The maximum delay (the tables of ss_100C_1v60) is taken at the
residual offset r = P sqrt(2 pi) / 64 sigma, at which a 32-bit block holds an unresolved bit with
probability P. The greatest delay at r over the table points and both outputs is the minimum
evaluation window, and it is stated in the header of each corner's Liberty file. Sigma is the offset
sigma of TILE_PUFCC at each corner from the signoff run of 2026-12-20.

### 3.1 Flip point

The flip point is first estimated as the zero of the growth of V(Q) - V(QB) between two fixed times
after EQ has reached 0 V, by a secant over three short runs from 0 and -100 nA. The times are 0.10
and 0.15 ns at tt_025C_1v80 and 0.20 and 0.30 ns at ss_100C_1v60, where the latch regenerates about
half as fast. They are early because the growth must still be linear in the offset over the start
bracket. At tt_025C_1v80 with the 0.25 ns edge it is so only to about 150 nA from the flip point,
and the flip points of this cell lie between -62 and -248 nA. The estimate is within 0.23 nA of a
32-step bisection at every table point, and the delay runs of section 3.2 correct it.

### 3.2 Delays at the residual offset

Near the flip point the latch regenerates exponentially, so the delay follows t = t0 + tau ln(1/d)
at a net offset d. Each table point is run at the flip estimate plus and minus sigma/100, sigma/300
and sigma/1000 (24.7, 8.22 and 2.47 nA at ss_100C_1v60), and each side and output edge is fitted
by least squares on ln d and extrapolated to r. An error e of the estimate puts the runs at d + e
and d - e, so the plus and minus delays of one edge differ by about 2 tau e / d. Their difference is
regressed on 1/d, with ln(1/d) beside it to take up unequal taus, which gives e, and the offsets
are shifted by e before the final fit. Transitions at r are those of the sigma/1000 runs, which
differ from runs at r by at most 0.04 ps (section 3.2, last table).

The offsets must be small enough that the bit resolves well after EQ has fallen. From sigma/10,
sigma/30 and sigma/100 at tt_025C_1v80 with the 0.25 ns edge, the middle run lay 1 to 2 % of tau off
the line and the extrapolation came out up to 2.4 % long (a scratch study of 2026-12-20, not
committed). The characteriser stops with the reason when one of the checks in the table below
fails.

| check | limit |
|---|---|
| every delay run has resolved | output beyond 80 % (20 %) 1.2 ns (tt) or 2.0 ns (ss) after EQ reached 0 V, all four crossings measured |
| flip correction e | at most a quarter of the smallest offset |
| tau of each fit | positive |
| middle run's residual from its fitted line | at most 0.2 % of tau |
| tau of the plus and the minus fit of one edge | equal within 0.5 % |

The residual limit follows from the study above, in which the extrapolation moved by 20 to 25 times
the middle run's residual. The regression for e takes the delay as linear in e / d, which holds to
2 % of e at a quarter of the smallest offset. The figures of the `make lib` on d15fb9e (within `make
test`), which rebuilt the committed Liberty files to within signoff's rebuilt check
(build/lib/puf_arcs.json), are given in the table below.

| corner | tau (ps) | largest residual (% of tau) | largest tau difference (%) | largest e (nA) | smallest offset (nA) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 62.2 to 69.5 | 0.046 | 0.13 | 0.22 | 2.54 |
| ss_100C_1v60 | 133.2 to 148.8 | 0.009 | 0.02 | 0.21 | 2.47 |

The extrapolation was compared once with the bisection characteriser of commit f6531ea, whose
`make lib` of 2026-12-20 gave the Liberty files committed before it. That characteriser found the
flip point of every table point by a 32-step bisection from +-4000 nA and ran the arcs at r itself.
The comparison over the four table points, both outputs and both sides is given in the table below.

| corner | flip point, largest difference (nA) | delay at r, largest difference (ps) | transition at r, largest difference (ps) | window, bisection (ns) | window, extrapolated (ns) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0.003 | 1.2 (0.10 %) | 0.02 | 1.510 | 1.510 |
| ss_100C_1v60 | 0.003 | 1.7 (0.06 %) | 0.04 | 3.049 | 3.048 |

The bisection ended 1.9e-6 nA wide, 1.4 % of r, which alone moves a delay at r by 2 ps at
ss_100C_1v60, and its plus and minus runs of one edge differ by up to 2.6 ps. The differences above
are of that size.

### 3.3 Figures

The figures of the committed Liberty files are given in the table below (Q at 0.05 ns and 1 fF),
from the same `make lib`, with the sigmas of TILE_PUFCC with its taps at the row's ends (signoff run
on 8ea0b56, rows pufcc_sigma_tt and pufcc_sigma_ss, which the run on d15fb9e repeated). The runs at
one sigma are made at tt_025C_1v80 only, since the tables of ss_100C_1v60 hold the maximum. The
comparison above was made with the sigmas of the earlier bisection search (3241.0 and 3443.7 nA),
which gave windows of 1.510 and 3.048 ns. The sigmas of the tile before its taps moved (3244.4 and
3389.5 nA) gave 1.510 and 3.051 ns, with Q at 288.5 and 237.9 ps at one sigma at tt_025C_1v80.

| corner | sigma (nA) | P | r (nA) | Q rise, 1 sigma (ps) | Q fall, 1 sigma (ps) | Q rise at r (ps) | Q fall at r (ps) | minimum evaluation window (ns) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2538.3 | 1e-6 | 9.942e-5 | 304.0 | 253.2 | 1365.8 | 1313.8 | 1.527 |
| ss_100C_1v60 | 2465.7 | 1e-6 | 9.657e-5 | not run | not run | 2771.9 | 2719.7 | 3.098 |

The window is set by the slowest table point, 0.05 ns of EQ slew with 4 fF on each output. A slower
EQ edge gives shorter delays from its 50 % point, because the switch releases the pair at about
1.3 V, before EQ reaches half the supply. At the slowest point tau is 69.5 ps at tt_025C_1v80 and
148.8 ps at ss_100C_1v60, so each factor of ten in P moves the window by tau ln 10, 160 ps and
343 ps.

## 4. PUFSA_X1: clocked arcs and the minimum evaluation window

PUFSA_X1 is characterised on the grid of PUFCC_X1 (CLK slews of 0.05 and 0.25 ns, 1 and 4 fF on
each of Q and QB), with the same typical and residual offsets and the same extrapolation, and with
its own release. Every run is a first power-up with PRE_N low, so that Q and QB are precharged to
VPWR. PRE_N rises (50 ps) 0.5 ns before CLK starts to rise, and the injection from QB into Q flows
from the start of the CLK edge. As the tail turns on, both outputs fall. The loser falls to 0 V and
the winner returns to VPWR, so only the loser makes a transition, and each arc holds cell_fall and
fall_transition alone. Q falls in the runs below the flip point and QB in those above it.

The arcs are CLK rising to Q and to QB with `timing_type : rising_edge` and no timing_sense, and CLK
is marked `clock : true`. OpenSTA reads them as clock-to-output arcs (`report_edges` gives "Reg Clk
to Q, ^ -> v", 1.09 ns at ss_100C_1v60, 0.05 ns and 1 fF). Combinational arcs (negative_unate or
non_unate) also pass OpenSTA and signoff's liberty check, but OpenSTA then takes Q as part of the
clock network and, with non_unate, times a fall of Q from the fall of CLK as well.

The winning output dips to about half of vdd before it returns, so the library's own thresholds
cannot be used: the least value over all runs was 48.2 % of vdd at tt_025C_1v80 (below 50 % and
80 %) and 51.2 % at ss_100C_1v60 (below 80 %). The thresholds of PUFCC_X1 are used instead: each
delay runs from CLK at 50 % to the falling output at 20 %, and each transition is the 35 to 20 %
time times four. The characteriser stops when the winner reaches 35 % of vdd in any run, and each
corner's Liberty header states the dip.

### 4.1 Flip point and delay runs

Both outputs start at VPWR and fall together, so any difference between Q and QB turns part of the
common fall into a split that does not grow, and the zero of an early growth of V(Q) - V(QB)
misses the flip point. On the schematic with 0.3 fF added to QB, the growth from 50 to 100 ps after
CLK at 50 % missed it by 10 nA at tt_025C_1v80 and 47 nA at ss_100C_1v60, against a 30-step
bisection. The flip point is therefore estimated in two windows, each a secant of three runs, as
the table below gives. The first window starts from +100 and -100 nA and is linear within 2.5 %
to 100 nA from the flip point. The second starts from the first estimate and 10 nA past it, is
linear within 2.5 % to 10 nA, and its zero lay within 0.002 nA of the bisection (0.05 ns, 1 fF).
The times run from CLK at 50 %, because with the 0.25 ns edge the latch regenerates while CLK is
still rising.

| corner | first window (ps after CLK at 50 %) | second window (ps) | delay runs (ns after CLK at vdd) |
|---|---|---|---|
| tt_025C_1v80 | 50 to 100 | 150 to 200 | 0.8 |
| ss_100C_1v60 | 100 to 200 | 300 to 400 | 1.4 |

The delay runs are made at the flip point plus and minus sigma/1000, sigma/3000 and sigma/10000,
ten times closer than those of PUFCC_X1. With the 0.25 ns edge at tt, offsets of sigma/100 to
sigma/1000 still resolve during the edge and bend the law (tau 27.1 ps from 40 to 13 nA against
28.2 ps from 4 to 0.4 nA). The limits of section 3.2 hold unchanged. With 0.1 fF added to QB
(flip points of 25 to 206 nA) every table point passed them, the flip estimate within 0.06 nA.
With 0.3 fF (flip points up to 583 nA), two of the eight points stopped the characteriser, one on
a flip error of 0.22 nA and one on a middle residual of 1.6 % of tau. These were scratch runs of
2026-12-20, not committed.

### 4.2 Figures

The sigma of TILE_PUFSA is not measured yet, so 4000 nA stands in at both corners
(`plan.SA_SIGMA_NA`), which gives r = 1.567e-4 nA and delay runs at 4, 1.333 and 0.4 nA. The layout
of PUFSA_X1 is not drawn yet either, so the committed Liberty and Verilog model come from its
schematic netlist (`make build/netlist/PUFSA_X1.spice`), copied as PUFSA_X1.spice into a scratch
folder beside the extracted netlists of the other cells, and from a scratch LEF that gives
PUFSA_X1 the size of PUFCC_X1 (41.29 um2, a stand-in). The Liberty header says which netlist is a
schematic one. The command was

    python -m toss.char --jobs 2 --netlists build/stand_in/netlists --lef build/stand_in/lef

on 61dc710, and it rewrote both Liberty files and the model to the byte. Its figures are given in
the table below (Q at 0.05 ns and 1 fF, and extremes over the four table points and both sides).

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| flip point, largest (nA) | 3.1e-5 | 5.9e-4 |
| tau (ps) | 28.2 to 36.7 | 57.6 to 75.7 |
| middle residual, largest (% of tau) | 0.11 | 0.08 |
| tau difference of the sides, largest (%) | 0.006 | 0.19 |
| Q fall at 1 sigma, delay / transition (ps) | 84.1 / 61.9 | not run |
| Q fall at r, delay / transition (ps) | 556.5 / 101.7 | 1087.7 / 163.5 |
| minimum evaluation window (ns) | 0.719 | 1.414 |
| least winning voltage (V) | 0.868 | 0.820 |
| capacitance of PRE_N, rise / fall (fF) | 1.784 / 1.785 | 1.744 / 1.745 |
| capacitance of CLK, rise / fall (fF) | 1.130 / 1.099 | 1.076 / 1.036 |

The window is set by the 0.05 ns edge with 4 fF at both corners. The schematic is symmetric, so
the flip points lie within 0.001 nA of zero. The plus and minus delays at r differ by up to 1.1 ps
at ss_100C_1v60, a difference that moved from point to point in scratch runs with a 1 ps step or a
tighter abstol, so it is taken as numerical. These figures are to be replaced by those of the
extracted netlist and of the tile's sigma.

## 5. Checks

`signoff run signoff/toss.toml` of 2026-12-20 passed liberty (53 items), logic (19) and arcs (42) for
EVDRV_X2, OBUF_X2, TIE and TAPCAP, and liberty for PUFCC_X1. Logic and arcs of PUFCC_X1 stand on the
bench `force_pufcc_cell`, the forced-outcome proof on the bare cell (row `pufcc_cell_forced`, 1.0 of
vdd at both corners), because signoff does not re-simulate a cell with no logic function. The run of
2026-12-20 that measured the sigmas of section 3.3 read the Liberty files of the extrapolation with
the earlier sigmas; the committed files are checked by the CI run named in "PUFCC_X1: the cell, its
tile, the forced-outcome proof and the offset", section 9.

The PUF arcs are compared with a second simulation in tests/test_puf_arcs.py, a deck of its own that
finds the flip point on V(Q) against vdd/2 by a 36-step bisection from +-10000 nA, computes the
residual offset itself and runs the arc at r, not extrapolated. The comparison in the table below is
from the pytest run on d15fb9e on the committed Liberty files. The Liberty files of the bisection
characteriser held 2728.4 and 2674.6 ps at ss_100C_1v60 (with a sigma of 3443.7 nA).

| corner | offset | Liberty Q rise / fall (ps) | second simulation (ps) | allowed |
|---|---|---|---|---|
| ss_100C_1v60 | r, 9.657e-5 nA | 2771.9 / 2719.7 | 2772.1 / 2719.8 | 0.5 % |
| tt_025C_1v80 | 1 sigma | 304.0 / 253.2 | 304.0 / 253.2 | 2 % |

Q's rise and fall differ by 2 % at ss_100C_1v60 and 17 % at tt_025C_1v80, so a swapped edge fails
too.

The arc of PUFSA_X1 is compared at ss_100C_1v60, at r, on Q (0.05 ns, 1 fF), by a deck of its own
(tests/cases/pufsa_arc.sp) that finds the flip point on the sign of V(Q) - V(QB) read 6 ns after
CLK, by a 36-step bisection from +-10000 nA. At r the injection moves Q by some nV in the first
100 ps, far below ngspice's default vntol and abstol, and with them the outcome near the flip point
follows rounding: the bisection ended at 2.2e-4 nA, and the run 1.6e-4 nA below it still saw QB
fall. The deck therefore sets reltol 1e-5, vntol 1e-10 and abstol 1e-16, and then finds the flip
point within 1.5e-7 nA of zero. The comparison in the table below is from the pytest run of
2026-12-20 on the committed files, the schematic netlist copied to build/extracted for it. The
delay and the transition differ sevenfold, and a table of the wrong edge is missing, so a factor
of 2, a swapped table and a swapped edge fail. On the schematic Q and QB are mirror images, so a
swapped output gives the same figures here, and tests/test_char.py holds the sides apart instead.

| corner | offset | Liberty Q fall, delay / transition (ps) | second simulation (ps) | allowed |
|---|---|---|---|---|
| ss_100C_1v60 | r, 1.567e-4 nA | 1087.69 / 163.50 | 1087.71 / 163.51 | 0.5 % |

tests/test_liberty_views.py requires each Verilog specify delay to be its stated table point, and
the internal energy of EVDRV_X2 and OBUF_X2 plus the load's C vdd^2 to lie within 5 % of the drive
bench's energy (73.0 fJ at tt_025C_1v80). It also charges each input of the PUF cells through 20
kohm from a step, the other input low, and takes the charge of each edge over vdd. The results at
tt_025C_1v80, from the same pytest run, are given in the table below, within the 5 % allowed. The
50 % time of the same charge, which this test used before, is moved by 20 % either way by the
Miller charge of PUFSA_X1's small gates.

| pin | RC charge, rise / fall (fF) | Liberty, rise / fall (fF) |
|---|---|---|
| EQ of PUFCC_X1 | 9.15 / 9.32 | 9.15 / 9.29 |
| PRE_N of PUFSA_X1 | 1.79 / 1.78 | 1.78 / 1.78 |
| CLK of PUFSA_X1 | 1.15 / 1.13 | 1.13 / 1.10 |

A scratch configuration that lists PUFSA_X1 beside the other cells (outside the repository, since
its layout, LEF and bench are not in this branch) passed `signoff run ... --only liberty` with 58
of 58 items on the committed files: OpenSTA and Yosys read them with no complaint, and the specify
delays of PUFSA_X1 lie within its tables. A specify delay of 9.99 ns on the same path failed it.
signoff/toss.toml itself fails liberty's `listed` item until PUFSA_X1 joins `library.cells`.

## 6. Verilog models

The Verilog models of EVDRV_X2, OBUF_X2, PUFCC_X1 and PUFSA_X1 are written by the same generator,
with specify delays from the tt_025C_1v80 tables at a stated point: 0.0531 ns and 0.0126 pF for the
buffers, and 0.05 ns and 1 fF for the PUF cells, whose specify delays are therefore the typical ones
(0.304 ns and 0.253 ns for PUFCC_X1, 0.084 ns for PUFSA_X1). The model of PUFCC_X1 reads x on Q
and QB while EQ is high.

The model of PUFSA_X1 behaves as the table below gives, for each state of its inputs in turn.
tests/test_verilog.py runs that sequence in Icarus with RESPONSE = 1 and 0. Its specify paths are
edge-sensitive (`posedge CLK`) with one delay, the fall of the table, because CLK only ever makes
an output fall.

| PRE_N | CLK | Q | QB |
|---|---|---|---|
| 0 | 0 | 1 | 1 |
| 1 | 0 (after precharge) | 1 | 1 |
| 1 | rising | RESPONSE, held until the next precharge | !RESPONSE, held |
| 0 | 1 | x | x |
| 1 | after PRE_N was low while CLK was high, until CLK rises again | x | x |

## 7. Run time

The run times of the characteriser on eight cores, all on 2026-12-20, are given in the table below,
beside those of the bisection characteriser of commit f6531ea. `python -m toss.char` prints the sum
of its ngspice sessions' CPU time. The bisection ran each table point of PUFCC_X1 in a session of
its own, a search of 34 runs and four arcs. The PUFCC_X1 sessions were also rerun alone, one at a
time, to set them apart from the logic cells.

| run | wall (s) | CPU (s, user + system) |
|---|---|---|
| `make lib`, bisection characteriser | 105 | 704 |
| `python -m toss.char`, bisection characteriser, run after the extrapolating one | 112 | 842 |
| `make lib`, extrapolating characteriser (ngspice 385 CPU-s) | 52 | 387 |
| PUFCC_X1 sessions alone, bisection (eight) | not taken | 433 |
| PUFCC_X1 sessions alone, extrapolating (two) | not taken | 72 |

The first row includes `signoff extract`, a few seconds. Three earlier runs of `make lib` with the
extrapolating characteriser took 402, 441 and 450 CPU-s, so runs on this machine spread by about
15 %. Most of the remaining CPU time is that of the logic cells' sessions. `.option klu` was tried on
an earlier form of the PUF decks (one session a table point, scratch runs of 2026-12-20). Every
printed figure came out the same to all digits, and the eight sessions took 142 CPU-s with KLU and
138 CPU-s without, so the decks keep the default solver.

`python -m toss.char` also prints the CPU time of each cell at each corner. PUFSA_X1 took 20.5 and
21.4 CPU-s at tt_025C_1v80 and ss_100C_1v60 in the run of section 4.2, and 23.0 and 24.6 CPU-s in
its repeat on 61dc710, when the machine was busier (PUFCC_X1's sessions took 29.8 and 29.4 CPU-s,
then 36.5 and 38.3). Each PUFSA_X1 session runs six flip runs and six (tt: eight) delay runs a table
point. On the schematic, PUFCC_X1's arc sessions took 10.4 and 12.2 CPU-s against 26.8 and 24.0
on its extraction (scratch runs of 2026-12-20), so PUFSA_X1 extracted may take about 2.3 times its
schematic figure, about 85 CPU-s at both corners together.

The tests of tests/test_puf_arcs.py take about 1.9 CPU-minutes, and PUFSA_X1's comparison adds about
17 CPU-s. `.ci/run` rebuilds the Liberty
files and the routed block. Its runs on clean clones with an empty HOME, pinned to two cores
(`taskset -c 0,1`), are given in the table below. Both ended SIGNOFF PASS (devices) and SIGNOFF
OPEN (toss). The first two predate the extrapolating characteriser.

| commit | wall (s) | CPU (min, user + system) | signoff/devices.toml (s) | signoff/toss.toml (s) |
|---|---|---|---|---|
| c914e8d | 2127 | 64.0 | 169 | 1377 |
| 60121da | 2746 | 83.0 | 270 | 1699 |
| 939b1ed | 1254 | 32.0 | 122 | 353 |
| badb3b6 | 1244 | 31.8 | 120 | 386 |

Nothing else of the project ran during the run of 60121da. During the second half of the run of
c914e8d, another run used two other cores. The two runs did the same work but for one test of about
10 s, so the 30 % between them is the spread of this machine.
