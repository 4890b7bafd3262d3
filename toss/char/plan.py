# ==============================================================================
# plan.py
# Cells, table grids and stated points of characterisation
# ==============================================================================

from dataclasses import dataclass, field

LIBRARY = "toss"

# ---- Thresholds and grids -----------------------------------------------------

# Delays from 50 % to 50 %, transitions from 20 % to 80 %, the input a straight ramp (the kit's own).
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
DELAY_MID           = 0.5

# The kit's grid of sky130_fd_sc_hd__buf_2, so that its tables can be read point by point.
SLEW_NS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOAD_PF = [0.0005, 0.00146462, 0.00429024, 0.0125672, 0.0368123, 0.107832, 0.315867]

# Pin capacitance: one edge each way at this slew, the output carrying this load.
PIN_SLEW_NS = 0.0531329
PIN_LOAD_PF = 0.00429024

# Verilog specify delays: the tt_025C_1v80 table at this point (the kit's buf_2 point of the drive bench).
SPECIFY_CORNER  = "tt_025C_1v80"
SPECIFY_SLEW_NS = 0.0531329
SPECIFY_LOAD_PF = 0.0125672


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: list[str] = field(default_factory=list)
    outputs: dict[str, str] = field(default_factory=dict)    # pin: Liberty function, "" for none
    arcs: list[tuple[str, str]] = field(default_factory=list)  # (input, output), non-inverting


CELLS = [
    Cell("TAPCAP"),
    Cell("TIE", outputs={"HI": "1", "LO": "0"}),
    Cell("EVDRV_X2", inputs=["A"], outputs={"Y": "A"}, arcs=[("A", "Y")]),
    Cell("OBUF_X2", inputs=["A", "AB"], outputs={"Y": "A"}, arcs=[("A", "Y")]),
    Cell("PUFCC_X1", inputs=["EQ"], outputs={"Q": "", "QB": ""}),
    Cell("PUFSA_X1", inputs=["PRE_N", "CLK"], outputs={"Q": "", "QB": ""}),
]

# ---- PUF bit -------------------------------------------------------------------

# PUF arcs run from the release edge to Q and QB. The typical delay is taken with a net offset of
# TYPICAL_SIGMAS sigma; the maximum with the residual offset at which a 32-bit block holds an
# unresolved bit with probability PROBABILITY, residual = P sqrt(2 pi) / (2 BITS) sigma for a
# Gaussian offset. The Liberty file of the typical corner holds the typical delay, that of the slow
# corner the maximum, which is the minimum evaluation window.
PUF_SLEW_NS    = [0.05, 0.25]
PUF_LOAD_PF    = [0.001, 0.004]
PROBABILITY    = 1e-6
BITS           = 32
TYPICAL_SIGMAS = 1.0
TYPICAL_CORNER = "tt_025C_1v80"
SLOW_CORNER    = "ss_100C_1v60"

# Offset sigma of PUFCC_X1 on TILE_PUFCC, extracted with RC, 30 samples, from the certified search:
# signoff run signoff/toss.toml on commit 8ea0b56, the tile with its taps as end caps (rows
# pufcc_sigma_tt and pufcc_sigma_ss).
SIGMA_NA = {"tt_025C_1v80": 2538.3, "ss_100C_1v60": 2465.7}

# Flip point: a secant on the growth of V(Q) - V(QB) between FLIP_TIMES_NS after EQ has reached
# 0 V, from FLIP_START_NA, over FLIP_RUNS short runs. The growth must still be linear in the offset
# over the start bracket, and at tt with the 0.25 ns edge it is so only to about 150 nA from the
# flip point, so the times are early and the bracket sits where this cell flips (-60 to -250 nA).
# The latch regenerates about half as fast at ss, so the times are doubled there. The estimate is
# within 0.25 nA, and the delay runs correct it.
FLIP_START_NA = (0.0, -100.0)
FLIP_RUNS     = 3
FLIP_TIMES_NS = {"tt_025C_1v80": (0.1, 0.15), "ss_100C_1v60": (0.2, 0.3)}

# Delay runs at the flip point plus and minus sigma / OFFSET_DIVISORS, each RUN_NS past EQ at 0 V,
# which leaves at least 3 tau of the latch after the slowest crossing at the smallest offset. The
# offsets are small because the delay follows t0 + tau ln(1 / offset) only once the bit resolves well
# after EQ has fallen.
OFFSET_DIVISORS = (100, 300, 1000)
RUN_NS          = {"tt_025C_1v80": 1.2, "ss_100C_1v60": 2.0}


@dataclass(frozen=True)
class PufCell:
    name: str
    tile: str
    release: str                                  # input whose edge releases the bit
    release_edge: str                             # "rise" or "fall"
    events: tuple[str, ...]                       # output edges of the arcs
    sigma_na: dict[str, float]
    sigma_source: str
    flip_start_na: tuple[float, float]
    flip_times_ns: dict[str, tuple[tuple[float, float], ...]]   # windows, each from the last estimate
    flip_step_na: float                           # second start of a later window, past the estimate
    flip_from_mid: bool                           # flip times from the edge at 50 %, else from its end
    offset_divisors: tuple[int, ...]
    run_ns: dict[str, float]                      # each delay run, past the end of the release edge
    timing_type: str
    timing_sense: str
    arcs_json: str


PUFCC = PufCell(name="PUFCC_X1", tile="TILE_PUFCC", release="EQ", release_edge="fall",
                events=("rise", "fall"), sigma_na=SIGMA_NA, sigma_source="signoff run of 2026-12-20",
                flip_start_na=FLIP_START_NA,
                flip_times_ns={corner: (times,) for corner, times in FLIP_TIMES_NS.items()},
                flip_step_na=0.0, flip_from_mid=False, offset_divisors=OFFSET_DIVISORS, run_ns=RUN_NS,
                timing_type="combinational", timing_sense="non_unate", arcs_json="puf_arcs.json")

# ---- PUFSA_X1 ------------------------------------------------------------------

# Offset sigma of PUFSA_X1 on TILE_PUFSA from the tile's schematic, 30 samples (make probes-sa, run
# sa-53aac1b), until the offset rows measure the extracted tile.
SA_SIGMA_NA = {"tt_025C_1v80": 7847.0, "ss_100C_1v60": 4806.0}

# Flip point: three secants of FLIP_RUNS runs each, the times taken from CLK at 50 % because the
# latch starts to regenerate while the 0.25 ns edge is still rising. Both outputs fall from VPWR, so
# any difference between Q and QB turns part of that fall into a split that does not grow, and the
# zero of an early growth misses the flip point. On the schematic with 0.3 fF added to QB, the
# growth from 50 to 100 ps missed it by 10 nA at tt and by 47 nA at ss. The first window is linear
# over the start bracket (within 2.5 % to 100 nA from the flip point), and each later one starts
# from the estimate before it and SA_FLIP_STEP_NA past it. The extracted cell flips at 97 to 448 nA,
# the more the faster CLK rises, and there two windows left the estimate up to 0.85 nA off, more
# than a quarter of the smallest offset. The third, later window brought every point within
# 0.08 nA of the flip point that the delay runs find (scratch run on cc8fdc7, not committed).
SA_FLIP_START_NA = (100.0, -100.0)
SA_FLIP_TIMES_NS = {"tt_025C_1v80": ((0.05, 0.1), (0.15, 0.2), (0.25, 0.3)),
                    "ss_100C_1v60": ((0.1, 0.2), (0.3, 0.4), (0.5, 0.6))}
SA_FLIP_STEP_NA  = 10.0

# With the 0.25 ns edge, an offset of sigma / 1000 still resolves during the edge and bends the law
# (tau 27.1 ps from 40 to 13 nA against 28.2 ps from 4 to 0.4 nA at tt on the schematic), so the
# offsets are ten times smaller than PUFCC_X1's. On the extracted cell the slowest crossing at the
# smallest offset came 0.65 ns (tt) and 1.35 ns (ss) after CLK reached vdd (make lib on 244a3b3),
# so the runs leave about 9 tau after it at both corners.
SA_OFFSET_DIVISORS = (1000, 3000, 10000)
SA_RUN_NS          = {"tt_025C_1v80": 1.2, "ss_100C_1v60": 2.4}

# OpenSTA takes CLK to Q as a clock-to-output arc only with an edge timing type; as a combinational
# arc it carries the clock through the cell.
PUFSA = PufCell(name="PUFSA_X1", tile="TILE_PUFSA", release="CLK", release_edge="rise",
                events=("fall",), sigma_na=SA_SIGMA_NA,
                sigma_source="schematic Monte Carlo of 30 samples, run sa-53aac1b",
                flip_start_na=SA_FLIP_START_NA, flip_times_ns=SA_FLIP_TIMES_NS,
                flip_step_na=SA_FLIP_STEP_NA, flip_from_mid=True, offset_divisors=SA_OFFSET_DIVISORS,
                run_ns=SA_RUN_NS, timing_type="rising_edge", timing_sense="", arcs_json="pufsa_arcs.json")

# How long an evaluated outcome of PUFSA_X1 lasts with CLK low and PRE_N high. The tail is off and
# leakage lifts the losing node, fastest at ff, 125 C and 1.98 V, where the extracted tile loses Y
# 358.6 ns after CLK falls (tests/test_pufsa_hold.py).
SA_HOLD_NS = 100

PUF_CELLS = {bit.name: bit for bit in (PUFCC, PUFSA)}

# PUFSA_X1's release: PRE_N rises (50 ps, 20-80 %) this long before CLK starts to rise.
PRECHARGE_GAP_NS = 0.5
PRE_N_SLEW_NS    = 0.05

# Limits of the extrapolation. A bend of the law shows as the middle run's residual, and moves the
# delay at the residual offset by 20 to 25 times as much, so the residual is held within 0.2 % of
# tau. The plus and minus taus of one edge must agree within 0.5 %, because the layout is
# symmetric. The regression that finds the flip error takes the delay as linear in error / offset,
# which holds to 2 % of the error at a quarter of the smallest offset.
FIT_TOLERANCE    = 0.002
TAU_TOLERANCE    = 0.005
FLIP_ERROR_LIMIT = 0.25

# PUFCC_X1's Q starts at the latch's trip point near vdd/2, so a 50 % crossing does not exist on
# its falling output. PUFSA_X1's winning output dips to about half of vdd before it returns to VPWR
# (48 % at tt and 51 % at ss on the schematic), through the 80 % threshold and at tt the 50 % one.
# PUF delays run from the release at 50 % to the output at 80 % (rise) or 20 % (fall); transitions
# are the time from 65 % to 80 % (35 % to 20 %) times four, the 20-80 % time of a straight ramp
# with that slope. PUFSA_X1's winning output must stay above the 35 % threshold in every run.
PUF_NEAR, PUF_FAR = 0.65, 0.8
PUF_SPECIFY_SLEW_NS = 0.05
PUF_SPECIFY_LOAD_PF = 0.001
