# Cases from the second review of the plan

## 1. The probes

Two cases of the second review were probed with the shortest schematic simulation that could show
each: small transistor-level ngspice decks with the kit's models, no layout and no parasitics. Every
device is `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8`, 0.42/0.15, drawn as one instance
per finger so that each finger draws its own mismatch.

The decks are in benches/probes/ and are listed below.

| deck | circuit | figure |
|---|---|---|
| `bf_planned.sp` | the planned butterfly, non-inverting latches, one preset and one cleared | offset |
| `bf_mirrored.sp` | the mirrored butterfly, inverting latches, both preset | offset |
| `cc_cell.sp` | a PUFCC-like pair with an equalise transmission gate, included by the next two | |
| `cc_offset.sp` | the pair of `cc_cell.sp` | offset |
| `cc_resolve.sp` | the pair of `cc_cell.sp`, four injections | evaluation delay |
| `bisect.ctl` | the bisection on Ioff, included by the offset decks | |

`make probes RUN=name` runs them all through `benches/probes/run_probes.py` and writes
`build/probes/name/`, one folder per ngspice run with its log, and `results.json`. One thread per run
and at most two runs at once.

## 2. Conditions

Every evaluation is a first power-up: `tran ... uic` from 0 V, VPWR ramps to vdd in 1 ns, the cell
is excited or equalised until 2 ns, released with a 50 ps edge, and its output is read against vdd/2
3 ns later. The corners and the mismatch sections are given in the table below.

| corner | model section | mismatch section | vdd | temperature |
|---|---|---|---|---|
| `tt_025C_1v80` | `tt` | `tt_mm` | 1.80 V | 25 C |
| `ss_100C_1v60` | `ss` | `ss_mm` | 1.60 V | 100 C |

Mismatch runs set `MC_MM_SWITCH=1` and `.option seed=k` for k = 1 to 20, one ngspice process a
sample.

In these probes an offset is the injected DC current Ioff (nA) at which the read-out flips. Note that
this is the opposite sign of the library's `offset_na` (design review DR23), which is minus the Ioff
at the flip. The search runs in one ngspice session, with `alter` between steps and no `reset`. Both
ends of +-20 uA are probed first, the bracket is doubled at most 3 times while the ends agree, and
then 16 bisection steps give a resolution of 0.61 nA. No run needed more than one doubling, and none
ended without a flip.

## 3. Runs

Three full runs of the driver were made on 2026-12-19, and they gave the same figures to the digits
shown in this report.

| run | ngspice CPU time | change before the run |
|---|---|---|
| 2026-12-19 | 607 s (449 s in a first pass, 158 s in a second pass) | none |
| 2026-12-19-b | 570 s | the bisection ends without an offset when the response falls with Ioff, the driver refuses a log with a failed measure, an error or a step without a response, and stops when any run finds no rising flip |
| 2026-12-19-c | 508 s | the delay reader refuses a failed measure, an error or a missing figure |

The second pass of the first run added the `ss_100C_1v60` samples of the planned butterfly and the
fourth injection of the delay bench. Runs whose inputs had not changed were not repeated. Runs
2026-12-19-b and -c found a rising flip in every run. The bisection and its log reader are tested on a
linear bench with a known flip point (tests/test_probe_bisect.py). The separate scratch runs named
below add a few minutes.

## 4. Case 1, the butterfly's form and injection

### 4.1 The case

The planned PUFBF_X1 closes two non-inverting transparent latches into a loop and excites it with
one latch preset and the other cleared (Q1 = 1, Q2 = 0). On release Q1 falls through nfets while Q2
rises through pfets, so the outcome (Q1 = Q2 = 0 or 1) is decided by nfet against pfet strength
rather than by one latch against the other. Swapping the latches changes nothing, so a
common-centroid layout cannot cancel it, and the offset moves with the corner. The reviewer
suggested making each latch inverting and exciting both to the same value, so that the two outcomes
are mirror images.

### 4.2 Circuits

Each latch is drawn as its transparent path with preset and clear, every transistor 2 x 0.42/0.15.
In the planned form (`bf_planned.sp`) each latch is an inverter (x = NOT d) followed by an AOI21,
q = NOT((x AND pb) OR c), with pb the active-low preset and c the clear. Latch 1 is preset and latch 2
cleared, so on release q1 falls through two series nfets and q2 rises through two series pfets.
Equal currents are injected from VPWR into Q1 and into Q2, and Q1 is read (1 = outcome 11).

In the mirrored form (`bf_mirrored.sp`) each latch is the same AOI21 without the input inverter, so
q = NOT d when released. Both latches are preset (Q1 = Q2 = 1), both outputs fall through two series
nfets on release, and the loop settles to Q1 = NOT Q2. The offset is injected from Q2 into Q1.

The systematic offset was taken with mismatch off at both corners. The sigma was taken over 20
samples (seeds 1 to 20) at `tt_025C_1v80` for both forms, and at `ss_100C_1v60` for the planned form
only.

### 4.3 Figures

The offsets of both forms are given in the table below (run 2026-12-19, 20 samples per sigma).

| form | corner | systematic (nA) | sigma (nA) | mean of samples (nA) | systematic / sigma |
|---|---|---|---|---|---|
| planned | `tt_025C_1v80` | 17041 | 2378 | 16191 | 7.2 |
| planned | `ss_100C_1v60` | 7041 | 1557 | 6469 | 4.5 (3.0 in tt sigma) |
| mirrored | `tt_025C_1v80` | +0.3 | 2825 | -47 | 0.0001 |
| mirrored | `ss_100C_1v60` | -0.3 | not run | not run | 0.0001 in tt sigma |

From tt to ss the planned form's systematic offset moves by -10.0 uA, which is -4.2 tt sigmas or
-6.4 ss sigmas. Every sample of the planned form flips at a positive injection at both corners
(tt 13.0 to 21.5 uA, ss 4.6 to 10.0 uA), so without injection all 40 samples settle to Q1 = Q2 = 0
and the planned bit reads the same value on every sample. The mirrored form's systematic offset is
within the resolution of 0.61 nA at both corners, and 12 of its 20 tt samples flip at a positive
injection.

A separate run of the planned deck at tt with a 2 ps maximum step and `reltol=1e-5` gave 17098 nA
against 17041 nA (0.02 tt sigma). It was made the same day in `build/probes/scratch`, and that variant
of the deck is not committed.

### 4.4 Verdict

The case holds. The planned form's systematic offset is 7.2 sigma at tt, far above 0.1, and it moves
by 4.2 tt sigmas between tt and ss. The mirrored form's offset stays at zero within the resolution at
both corners, as its symmetry requires. The reviewer's mechanism was not separated out: the decks show
the size and the corner shift of the offset, not that a weaker pfet causes it, and in injection units
the offset shrank at ss. That swapping latches changes nothing holds by construction here, since the
two latches are one cell. No layout was simulated.

The rule taken into the part's description is in "Cells still to be built: what their descriptions
already require" (PUFBF_X1).

## 5. Case 2, evaluation delay of weak bits

### 5.1 The case

A latch resolves an offset in a time that grows as tau x ln(1/offset). The force bench and the
Liberty arcs would measure the evaluation delay with an injection of a few sigma, while the weakest of
32 bits typically has an offset of about 0.03 sigma (a bit falls below 0.03 sigma with probability
0.024, so about half of all 32-bit blocks hold one). The published delay would then be too short, and
a user who reads at it can read bits that have not resolved.

### 5.2 Circuit

The pair of `cc_cell.sp` is two inverters, nfet and pfet 2 x 0.42/0.15 each, with an equalise
transmission gate of 4 x 0.42/0.15 nfet (gate EQ) and pfet (gate EQB) between Q and QB. EQ follows
VPWR up and falls at 2 ns, and the offset is injected from QB into Q.

The sigma was taken with `cc_offset.sp` at `tt_025C_1v80` over 20 samples (seeds 1 to 20): 3676 nA,
with a mean of 974 nA. This sigma, measured here rather than the architecture's probe figure of about
3.9 uA, sets Ioff at both corners. With mismatch off the offset is within the resolution at both
corners (-0.3 nA).

The delay was taken with `cc_resolve.sp`, mismatch off, at Ioff = 3, 0.3, 0.03 and 0.003 sigma, one
power-up each at each corner. It runs from EQ crossing vdd/2 (falling) to abs(V(Q) - V(QB)) first
reaching 0.9 vdd. The same waveform gives abs(V(Q) - V(QB)) at 2 ns, as EQ starts to fall, and, where
that is below 10 mV, tau as the time from 10 mV to 100 mV divided by ln(10).

### 5.3 Figures

The delays of run 2026-12-19 (`cc_resolve.sp`, mismatch off, sigma = 3676 nA) are given in the table
below.

| corner | Ioff | Ioff (nA) | delay (ps) | abs(V(Q) - V(QB)) at 2 ns | tau (ps) |
|---|---|---|---|---|---|
| `tt_025C_1v80` | 3 sigma | 11029 | 45.4 | 76.0 mV | not read |
| `tt_025C_1v80` | 0.3 sigma | 1103 | 100.6 | 8.6 mV | 17.2 |
| `tt_025C_1v80` | 0.03 sigma | 110 | 150.5 | 0.87 mV | 21.8 |
| `tt_025C_1v80` | 0.003 sigma | 11.0 | 199.5 | 0.09 mV | 21.2 |
| `ss_100C_1v60` | 3 sigma | 11029 | 43.1 | 304 mV | not read |
| `ss_100C_1v60` | 0.3 sigma | 1103 | 83.0 | 192 mV | not read |
| `ss_100C_1v60` | 0.03 sigma | 110 | 94.7 | 164 mV | not read |
| `ss_100C_1v60` | 0.003 sigma | 11.0 | 96.6 | 160 mV | not read |

The growth from 3 sigma to 0.03 sigma is compared with the regeneration law in the next table.

| corner | delay(0.03) - delay(3) | tau fitted from the two | tau x ln(100), tau of the waveform |
|---|---|---|---|
| `tt_025C_1v80` | 105.1 ps | 22.8 ps | 100.4 ps (tau 21.8 ps) |
| `ss_100C_1v60` | 51.6 ps | 11.2 ps | not read |

At tt the delay grows by 55, 50 and 49 ps per decade of offset, and tau read from the waveform (21.2
to 21.8 ps) gives 49 to 50 ps per decade. The 0.3 sigma delay predicted from the two end points is
97.9 ps against 100.6 ps simulated.

At ss the equalise gate does not hold Q = QB. Before EQ falls the pair already stands 160 to 304 mV
apart, so regeneration starts under EQ and the delay from the EQ fall no longer follows ln(1/offset)
over this range. A separate run the same day (`build/probes/scratch`, not committed; ss, mismatch
off, EQ high) read abs(V(Q) - V(QB)) at 1.99 ns of 0.9 mV at 10 pA, 73 mV at 1 nA and 159 mV at
10 nA. Below about 1 nA the difference under EQ becomes small again, so the delay must grow again at
smaller offsets. This was not run. At 0.03 sigma the slowest corner is tt (150.5 ps), not ss
(94.7 ps).

### 5.4 Verdict

The case holds at `tt_025C_1v80`. A bit at 0.03 sigma needs 150.5 ps against 45.4 ps at 3 sigma,
3.3 times as long. The difference of 105.1 ps matches tau x ln(100) with tau read from the waveform
(100.4 ps) within 5 %, and the log-linear law holds down to 0.003 sigma. At `ss_100C_1v60` the
3 sigma delay also understates the 0.03 sigma delay (43.1 against 94.7 ps), but not by the reviewer's
law, which is not shown there: this schematic's equalise gate lets the pair regenerate before EQ
falls, and the fitted tau of 11.2 ps is no regeneration constant. That equaliser failure is a
separate finding of this probe (design review P3) and needs its own check at every corner.

The rule taken into the part's description is in "Cells still to be built: what their descriptions
already require" (Liberty of PUF cells). For a Gaussian offset the residual is
P x sqrt(2 pi) / 64 x sigma, which is 3.9e-8 sigma for P = 1e-6. Where the residual is below what the
simulator resolves (about 0.3 nA here), the figure is the delay at the smallest resolved offset plus
tau x ln(ratio), with tau read from that corner's waveform. For this pair at tt that extrapolation
gives 199.5 + 21.5 x ln(0.003 / 3.9e-8), about 441 ps for P = 1e-6. This number is computed, not
simulated, and it applies only where the equaliser holds Q = QB before release at that corner, which
this schematic's does not at `ss_100C_1v60`.

## 6. PUFSA_X1 on its tile, offset sigma from the schematic

### 6.1 Circuit

The characteriser needs the offset sigma of TILE_PUFSA at both CI corners before its layout exists,
so it is taken here from a schematic Monte Carlo of the tile. These are schematic figures, with no
layout and no parasitics, and they are to be quoted as such. `sa_cell.sp` holds every device of
xschem/TILE_PUFSA.sch at its drawn size, one instance per finger (46 in all), and the devices are
listed in the table below.

| devices | role | fingers, W/L (um) |
|---|---|---|
| MNA, MNB | cross-coupled nfets, on TAIL | 4 each, 0.42/0.15 |
| MPA, MPB | cross-coupled pfets | 4 each, 0.42/0.15 |
| MPRA, MPRB | precharge of Q and QB, gate PRE_N | 2 each, 0.42/0.15 |
| MT | tail, gate CLK | 2, 0.42/0.15 |
| MDNA, MDPA, MDNB, MDPB | dummies, gates on QB and Q | 2 each, 0.42/0.15 |
| OBUF_X2 | A on Q (output Y), replica input AB on QB | as xschem/OBUF_X2.sch |

Every evaluation is a first power-up. VPWR ramps from 0 V in 1 ns with `uic`, PRE_N is low until
2 ns and rises in 50 ps, and a gap of 5 ns with PRE_N high and CLK low follows. CLK then rises in
50 ps and crosses vdd/2 at 7.075 ns. The offset is injected from QB into Q by a behavioural source
that multiplies the dc value of Vioff by a gate rising with CLK, so that no current flows in the gap.
`sa_offset.sp` searches the flip with `bisect.ctl` as in section 2 (+-20 uA, at most 3 doublings,
16 steps, 0.61 nA resolution) and reads Y against vdd/2 3 ns after CLK's half swing.

After the search the deck runs both ends of the last bracket again and measures the time from CLK's
half swing to abs(V(Q) - V(QB)) reaching 0.9 vdd. These are the two reads of the search nearest
the die's balance (each within 0.61 nA of it), so they are the last to resolve. `run_probes.py`
refuses a die whose ends resolve at or after the read. Each corner was run with mismatch off and
with mismatch on for seeds 1 to 30, so that seed k is the same die at both corners. The fingers of
`sa_cell.sp` against the tile's netlist, the gating of the injection, the resolve check and the
sigma interval are tested in tests/test_probe_sa.py.

### 6.2 Figures

The figures below were made on commit 53aac1b by `run_probes.py --run sa-53aac1b --case sa`, the
recipe of `make probes-sa RUN=sa-53aac1b`, in 62 ngspice runs in 1164 s of CPU time. Every run found
its flip without a doubling of the bracket. As elsewhere in this report a figure is the Ioff at
which the read-out flips, so a die reads 1 unforced when its flip is negative, and the library's
`offset_na` is minus this figure. The interval of sigma is the two-sided 95 % chi-square interval
for 29 degrees of freedom.

| corner | mismatch off (nA) | mean of 30 (nA) | sigma (nA) | sigma, 95 % interval (nA) | dies reading 1 unforced | slowest resolve (ps) |
|---|---|---|---|---|---|---|
| `tt_025C_1v80` | +0.3 | -394 | 7847 | 6250 to 10549 | 17 of 30 | 784 |
| `ss_100C_1v60` | +0.3 | -266 | 4806 | 3828 to 6461 | 17 of 30 | 1200 |

The read at 3000 ps after CLK's half swing is past the slowest resolve at both corners. At ss that
was 1200 ps, for seed 20 at the lower end of its last bracket. Sigma at ss is 0.61 of sigma at tt,
and the mismatch-off flip is within the resolution of zero at both corners, as the symmetric
schematic requires. Both means lie less than a third of a standard error from zero.

The flip points of the 30 dies are given in the table below, in nA.

| seed | tt | ss | seed | tt | ss | seed | tt | ss |
|---|---|---|---|---|---|---|---|---|
| 1 | -6108.1 | -3745.4 | 11 | -9962.5 | -6055.0 | 21 | 8004.5 | 4709.2 |
| 2 | 11006.8 | 6799.0 | 12 | -4176.9 | -2483.2 | 22 | 661.3 | 350.0 |
| 3 | 6720.9 | 4108.6 | 13 | 4953.9 | 2988.6 | 23 | 3235.2 | 1933.9 |
| 4 | -1902.2 | -1042.2 | 14 | -3240.7 | -1943.0 | 24 | -7728.6 | -4698.8 |
| 5 | -2986.8 | -1875.3 | 15 | -13777.2 | -8338.3 | 25 | 4156.2 | 2430.1 |
| 6 | -602.1 | -319.5 | 16 | 13447.0 | 8301.1 | 26 | -7344.1 | -4399.1 |
| 7 | -7212.2 | -4756.2 | 17 | 9636.5 | 5785.2 | 27 | 6290.0 | 3771.1 |
| 8 | -5804.8 | -3451.8 | 18 | 17380.7 | 10632.6 | 28 | -11955.3 | -7481.4 |
| 9 | -1544.5 | -963.4 | 19 | -10849.9 | -6751.4 | 29 | 3987.7 | 2406.9 |
| 10 | -6437.7 | -4147.0 | 20 | -1415.1 | -882.3 | 30 | 1753.8 | 1150.8 |

Every die flips on the same side of zero at both corners, and its ss flip is 0.53 to 0.66 of its tt
flip. The sign was checked in separate runs after run sa-53aac1b (`build/probes/scratch_sa`, not
committed): with the injection source removed from `sa_cell.sp`, seed 1 (flip -6108 nA at tt,
-3745 nA at ss) read Y = vdd at both corners, and seed 2 (+11007 nA, +6799 nA) read Y below 4 uV.

### 6.3 The gap

In the same scratch folder the search of seed 1 was repeated with a gap of 10 ns instead of 5 ns.
The flip moved from -6108 to -6545 nA at tt and from -3745 to -4005 nA at ss, about 0.055 of each
corner's sigma. The injection is gated, so it cannot cause this. With no injection source, V(Q) -
V(QB) at the end of the gap was 18.5 mV after 5 ns and 24.1 mV after 10 ns (seed 1, tt), so the
mismatched devices move the floating pair during the gap. The figures of section 6.2 hold for a gap
of 5 ns.

## 7. Not run

The probes are schematic level only, with no layout, no extraction, no common-centroid comparison
and no noise. The mirrored butterfly's sigma at `ss_100C_1v60` was not run. Case 2 at
`ss_100C_1v60` below 11 nA of injection, and the delay at the residual offset of the rule at any
corner, were not run. The failure of the 4 x 0.42/0.15 equalise gate at `ss_100C_1v60` was seen in
this probe and not studied further here (sizing, ramp rate, other corners).

The PUFSA tile probe is schematic only. Its sigma with other gap lengths was not run, and the
dependence of the flip on the gap was seen on seed 1 alone.
