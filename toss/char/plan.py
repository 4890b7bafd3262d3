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
]

# ---- PUF bit -------------------------------------------------------------------

# PUFCC_X1's arcs: EQ falling to Q and QB. The typical delay is taken with a net offset of
# TYPICAL_SIGMAS sigma; the maximum with the residual offset at which a 32-bit block holds an
# unresolved bit with probability PROBABILITY, residual = P sqrt(2 pi) / (2 BITS) sigma for a
# Gaussian offset. The Liberty file of the typical corner holds the typical delay, that of the slow
# corner the maximum, which is the minimum evaluation window.
PUF_CELL       = "PUFCC_X1"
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

# Limits of the extrapolation. A bend of the law shows as the middle run's residual, and moves the
# delay at the residual offset by 20 to 25 times as much, so the residual is held within 0.2 % of
# tau. The plus and minus taus of one edge must agree within 0.5 %, because the layout is
# symmetric. The regression that finds the flip error takes the delay as linear in error / offset,
# which holds to 2 % of the error at a quarter of the smallest offset.
FIT_TOLERANCE    = 0.002
TAU_TOLERANCE    = 0.005
FLIP_ERROR_LIMIT = 0.25

# Q starts at the latch's trip point near vdd/2, so a 50 % crossing does not exist on the falling
# output. PUF delays run from EQ at 50 % to the output at 80 % (rise) or 20 % (fall); transitions
# are the time from 65 % to 80 % (35 % to 20 %) times four, the 20-80 % time of a straight ramp
# with that slope.
PUF_NEAR, PUF_FAR = 0.65, 0.8
PUF_SPECIFY_SLEW_NS = 0.05
PUF_SPECIFY_LOAD_PF = 0.001
