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
evaluation window, and it is stated in the header of each corner's Liberty file. It holds at
tt_025C_1v80 and ss_100C_1v60 alone. At ss and -40 C both PUF cells fail the published windows, at
1.8 V and further at 1.6 V, and no window is characterised there. Sigma is the offset sigma of
TILE_PUFCC at each corner from the signoff run of 2026-12-20.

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
is marked `clock : true`. OpenSTA reads them as clock-to-output arcs. On the committed files of
244a3b3, `report_edges` gives "Reg Clk to Q, ^ -> v" and 2.05 ns at ss_100C_1v60 with a clock
transition of 0.05 ns and 1 fF on each output (OpenSTA 3.1.0, a scratch script not committed).
Combinational arcs (negative_unate or non_unate) also pass OpenSTA and signoff's liberty check, but
OpenSTA then takes Q as part of the clock network and, with non_unate, times a fall of Q from the
fall of CLK as well.

The winning output dips to about half of vdd before it returns, so the library's own thresholds
cannot be used. In `make lib` on 244a3b3 its least value over all runs was 48.2 % of vdd at
tt_025C_1v80 (below 50 % and 80 %) and 51.1 % at ss_100C_1v60 (below 80 %). The thresholds of
PUFCC_X1 are used instead. Each delay runs from CLK at 50 % to the falling output at 20 %, and each
transition is the 35 to 20 % time times four. The characteriser stops when the winner reaches 35 %
of vdd in any run, and each corner's Liberty header states the dip.

### 4.1 Flip point

Both outputs start at VPWR and fall together, so any difference between Q and QB turns part of the
common fall into a split that does not grow, and the zero of an early growth of V(Q) - V(QB)
misses the flip point. On the schematic with 0.3 fF added to QB, the growth from 50 to 100 ps after
CLK at 50 % missed it by 10 nA at tt_025C_1v80 and 47 nA at ss_100C_1v60 against a 30-step
bisection (scratch runs of 2026-12-20, not committed). The flip point is therefore estimated in
three secant windows, each of three runs. The first starts from +100 and -100 nA, and on the
schematic it was linear within 2.5 % to 100 nA from the flip point (the same scratch runs). Each
later window starts from the estimate before it and from 10 nA past it. The times run from CLK at
50 %, because with the 0.25 ns edge the latch regenerates while CLK is still rising. The windows
are given in the table below.

| corner | first secant window (ps after CLK at 50 %) | second (ps) | third (ps) |
|---|---|---|---|
| tt_025C_1v80 | 50 to 100 | 150 to 200 | 250 to 300 |
| ss_100C_1v60 | 100 to 200 | 300 to 400 | 500 to 600 |

The extracted cell flips at 97 to 449 nA, and the faster CLK rises, the higher its flip point,
which puts the start bracket well away from it. In scratch runs on cc8fdc7 (not committed), the
first two windows alone left the estimate up to 0.85 nA off the flip point that the delay runs
find, more than a quarter of the smallest offset, which stops the characteriser. The third, later
window brought every table point within 0.08 nA. In `make lib` on 244a3b3 the delay runs found the
estimate off by 0.005 to 0.076 nA at tt_025C_1v80 and by 0.002 to 0.018 nA at ss_100C_1v60,
against limits of 0.196 and 0.120 nA.

### 4.2 Delay runs

The delay runs are made at the flip point plus and minus sigma/1000, sigma/3000 and sigma/10000,
ten times closer than those of PUFCC_X1. With the sigmas of section 4.3 these are 7.847, 2.616 and
0.7847 nA at tt_025C_1v80 and 4.806, 1.602 and 0.4806 nA at ss_100C_1v60. Larger offsets resolve
during the CLK edge and bend the law. On the schematic with a stand-in sigma of 4000 nA, the 0.25 ns
edge at tt gave a tau of 27.1 ps from 40 to 13 nA against 28.2 ps from 4 to 0.4 nA (scratch runs
of 2026-12-20). The limits of section 3.2 hold unchanged.

Each run ended 0.8 ns (tt_025C_1v80) or 1.4 ns (ss_100C_1v60) after CLK had reached vdd in `make
lib` on 244a3b3, and the extracted cell needed most of that time. At ss_100C_1v60 with the 0.05 ns
edge and 4 fF, the loser of the sigma/10000 runs crossed 20 % only 55 ps (0.44 tau) before the run
ended, and at tt_025C_1v80 the same point kept 152 ps (2.5 tau). The runs now end 1.2 and 2.4 ns
after CLK reaches vdd, about 9 tau past that crossing at both corners. The Liberty files and the
model came out the same to the byte (`make lib` on 5257653), since a crossing
does not move when the run goes on past it.

### 4.3 Figures

The committed Liberty files and Verilog model of PUFSA_X1 come from `make lib` on 244a3b3, on the
netlist that `signoff extract` writes from its layout and with its own LEF (47.55 um2). Sigma is
that of the schematic Monte Carlo of TILE_PUFSA, 30 samples, 7847 nA at tt_025C_1v80 and 4806 nA at
ss_100C_1v60 (`make probes-sa`, run sa-53aac1b, in "Cases from the second review of the plan",
section 6). It stands until the offset rows measure the extracted tile. The rebuild on ed330e6 in
this branch's worktree (`make layout`, `signoff extract` of the six row cells, then
`python -m toss.char --jobs 2`) wrote both Liberty files, build/lib/pufsa_arcs.json and the
Verilog models again to the byte. Its figures are given in the table below (Q at 0.05 ns and 1 fF,
and ranges and extremes over the four table points and both sides). The tables of tt_025C_1v80
hold the typical delay, so Q at r there is read from pufsa_arcs.json.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| offset sigma (nA) | 7847 | 4806 |
| residual offset r (nA) | 3.073e-4 | 1.882e-4 |
| flip point (nA) | 117.4 to 448.3 | 97.5 to 287.8 |
| flip error found by the delay runs (nA) | 0.005 to 0.076 | 0.002 to 0.018 |
| tau (ps) | 51.7 to 60.2 | 108.2 to 126.2 |
| middle residual, largest (% of tau) | 0.054 | 0.021 |
| tau difference of the sides, largest (%) | 0.033 | 0.017 |
| Q fall at 1 sigma, delay / transition (ps) | 137.8 / 103.7 | not run |
| Q fall at r, delay / transition (ps) | 1000.2 / 191.0 | 2045.9 / 309.9 |
| minimum evaluation window (ns) | 1.159 | 2.373 |
| least winning voltage (V) | 0.867 | 0.818 |
| capacitance of PRE_N, rise / fall (fF) | 2.888 / 2.889 | 2.849 / 2.850 |
| capacitance of CLK, rise / fall (fF) | 1.645 / 1.611 | 1.569 / 1.526 |

The flip point lies at 407 to 448 nA (tt) and 270 to 288 nA (ss) with the 0.05 ns edge, and at 117
to 125 nA and 97 to 100 nA with the 0.25 ns edge. With no injection, Q therefore loses at every
table point. The window is set by the 0.05 ns edge with 4 fF at both corners. The plus and minus
delays at r of one table point differ by at most 0.5 ps at tt and 0.8 ps at ss.

On the extraction tau is 1.6 to 1.9 times that of the schematic, which was 28.2 to 36.7 ps at
tt_025C_1v80 and 57.6 to 75.7 ps at ss_100C_1v60 (the stand-in run on 61dc710, with a sigma of
4000 nA at both corners). The delay at r is t0 + tau ln(1/r), so the window follows tau. It rose
from 0.719 to 1.159 ns at tt and from 1.414 to 2.373 ns at ss, although the new sigmas raise r from
1.567e-4 nA, which alone shortens the window by tau ln of the ratio (41 ps at tt, 23 ps at ss).
Each factor of ten in P now moves the window by tau ln 10, 139 ps at tt and 291 ps at ss, against
85 and 174 ps on the schematic. The typical delay rose from 84.1 to 137.8 ps.

## 5. Checks

`signoff run signoff/toss.toml` on ed330e6 passed liberty (60 items), logic (21) and arcs (42).
Logic and arcs of PUFCC_X1 stand on the bench `force_pufcc_cell`, the forced-outcome proof on the
bare cell (row `pufcc_cell_forced`, 1.0 of vdd at both corners), because signoff does not
re-simulate a cell with no logic function. Those of PUFSA_X1 stand on its bench `force_pufsa_cell`
in the same way, with the rows `pufsa_cell_forced` (1.0 of vdd at both corners) and
`pufsa_cell_gap_current` (0.053 uA at tt_025C_1v80 and 0.063 uA at ss_100C_1v60). On the rebuild
of section 4.3, `signoff run ... --only liberty,logic,arcs -j 2` passed the same 60, 21 and 42
items, and `--only spec -j 2` gave the same figures for these three rows.

The run of 2026-12-20 that measured the sigmas of section 3.3 read the Liberty files of the
extrapolation with the earlier sigmas of PUFCC_X1. The committed files are checked by the CI run
named in "PUFCC_X1: the cell, its tile, the forced-outcome proof and the offset", section 9.

The PUF arcs are compared with a second simulation in tests/test_puf_arcs.py, a deck of its own that
finds the flip point on V(Q) against vdd/2 by a 36-step bisection from +-10000 nA, computes the
residual offset itself and runs the arc at r, not extrapolated. The comparison in the table below is
from the pytest run on d15fb9e on the committed Liberty files, and the pytest run on ed330e6 after
the rebuild of section 4.3 repeated every figure within 0.1 ps. The Liberty files of the bisection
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
follows rounding. On the schematic (pytest run of 2026-12-20) the bisection then ended at
2.2e-4 nA, and the run 1.6e-4 nA below it still saw QB fall. The deck therefore sets reltol 1e-5,
vntol 1e-10 and abstol 1e-16. On the extraction it finds the flip point at 287.741 nA (the deck
run alone with the test's values on ed330e6, a scratch run), against 287.779 nA in the
characteriser, whose runs keep the default tolerances. Each deck runs the arc from its own flip
point, so the difference does not enter the comparison. The comparison in the table below is from
the pytest run on ed330e6 after the rebuild of section 4.3.

| corner | offset | Liberty Q fall, delay / transition (ps) | second simulation (ps) | allowed |
|---|---|---|---|---|
| ss_100C_1v60 | r, 1.882e-4 nA | 2045.87 / 309.93 | 2046.12 / 309.92 | 0.5 % |

The delay and the transition differ 6.6-fold, and a table of the wrong edge is missing, so a
factor of 2, a swapped table and a swapped edge fail. The tables of Q and QB at this point differ by
0.04 % (2045.9 and 2046.7 ps), so a swapped output still passes here, and tests/test_char.py holds
the sides apart instead.

tests/test_liberty_views.py requires each Verilog specify delay to be its stated table point, and
the internal energy of EVDRV_X2 and OBUF_X2 plus the load's C vdd^2 to lie within 5 % of the drive
bench's energy (73.0 fJ at tt_025C_1v80). It also charges each input of the PUF cells through 20
kohm from a step, the other input low, and takes the charge of each edge over vdd. The results at
tt_025C_1v80, from the pytest run on ed330e6 after the rebuild of section 4.3, are given in the
table below, within the 5 % allowed. PRE_N and CLK differ by 76 %, so a swapped pin fails. On the
schematic (pytest run of 2026-12-20) the 50 % time of the same charge, which this test used before,
was moved by 20 % either way by the Miller charge of PUFSA_X1's small gates.

| pin | RC charge, rise / fall (fF) | Liberty, rise / fall (fF) |
|---|---|---|
| EQ of PUFCC_X1 | 9.15 / 9.32 | 9.15 / 9.29 |
| PRE_N of PUFSA_X1 | 2.90 / 2.88 | 2.89 / 2.89 |
| CLK of PUFSA_X1 | 1.65 / 1.62 | 1.65 / 1.61 |

## 6. Verilog models

The Verilog models of EVDRV_X2, OBUF_X2, PUFCC_X1 and PUFSA_X1 are written by the same generator,
with specify delays from the tt_025C_1v80 tables at a stated point: 0.0531 ns and 0.0126 pF for the
buffers, and 0.05 ns and 1 fF for the PUF cells, whose specify delays are therefore the typical ones
(0.304 ns and 0.253 ns for PUFCC_X1, 0.138 ns for PUFSA_X1). The model of PUFCC_X1 reads x on Q
and QB while EQ is high.

The model of PUFSA_X1 behaves as the table below gives, for each state of its inputs in turn. The
100 ns is the hold time of "PUFSA_X1: the cell, its tile, the forced-outcome proof and its views"
(section 1), the model's localparam HOLD_NS, and an x stays until the next precharge.
tests/test_verilog.py runs those states in Icarus with RESPONSE = 1 and 0, with CLK low for 0.5 ns
less and more than the hold time. Its specify paths are edge-sensitive (`posedge CLK`) with one
delay, the fall of the table, because CLK only ever makes an output fall.

| PRE_N | CLK | Q | QB |
|---|---|---|---|
| 0 | 0 | 1 | 1 |
| 1 | 0 (after precharge) | 1 | 1 |
| 1 | rising, after precharge or within 100 ns of falling | RESPONSE | !RESPONSE |
| 1 | 1, or 0 for at most 100 ns | RESPONSE, held | !RESPONSE, held |
| 1 | 0 for more than 100 ns after an evaluation | x | x |
| 0 | 1 | x | x |
| 1 | after PRE_N was low while CLK was high | x | x |
| 1 | rising from x | x | x |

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

`python -m toss.char` also prints the CPU time of each cell at each corner. On its extraction,
PUFSA_X1's sessions took 38.1 CPU-s at tt_025C_1v80 and 34.2 CPU-s at ss_100C_1v60 in `make lib`
on 244a3b3 (eight cores). On its schematic they had taken 20.5 and 21.4 CPU-s in the stand-in run
of 2026-12-20, and 23.0 and 24.6 CPU-s in its repeat on 61dc710, when the machine was busier
(PUFCC_X1's sessions took 29.8 and 29.4 CPU-s, then 36.5 and 38.3). The extraction therefore costs
about 1.7 times the schematic. With the longer delay runs of section 4.2 they took 50.5 and 45.4
CPU-s (`make lib` on eight cores, on 5257653). The arc session of PUFSA_X1 runs nine flip runs,
three in each window, and six (tt: eight) delay runs a table point. The rebuild of section 4.3 with two jobs
(`python -m toss.char --jobs 2` on ed330e6, the machine shared with other work) took 166 s of wall
time and 330 CPU-s of ngspice, of which PUFSA_X1 took 34.2 and 30.5 CPU-s and PUFCC_X1 30.0 and
27.9 CPU-s.

In the pytest run on ed330e6 after that rebuild, the three tests of tests/test_puf_arcs.py took
1.7 CPU-minutes, and PUFSA_X1's comparison alone took 43 CPU-s in a run of its own.

`.ci/run` rebuilds the Liberty files and the routed block. Its runs on clean clones with an empty
HOME, pinned to two cores (`taskset -c 0,1`), are given in the table below. Both ended SIGNOFF
PASS (devices) and SIGNOFF OPEN (toss). The first two predate the extrapolating characteriser.

| commit | wall (s) | CPU (min, user + system) | signoff/devices.toml (s) | signoff/toss.toml (s) |
|---|---|---|---|---|
| c914e8d | 2127 | 64.0 | 169 | 1377 |
| 60121da | 2746 | 83.0 | 270 | 1699 |
| 939b1ed | 1254 | 32.0 | 122 | 353 |
| badb3b6 | 1244 | 31.8 | 120 | 386 |

Nothing else of the project ran during the run of 60121da. During the second half of the run of
c914e8d, another run used two other cores. The two runs did the same work but for one test of about
10 s, so the 30 % between them is the spread of this machine.
