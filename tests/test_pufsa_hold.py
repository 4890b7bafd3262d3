# ==============================================================================
# test_pufsa_hold.py
# PUFSA_X1 outcome with CLK low, tile against model
# ==============================================================================

import os
from pathlib import Path

import pytest

from tests.runner import run
from tests.test_pufsa_model import model
from toss.char import plan
from toss.char.ngspice import SPICEINIT
from toss.spicefig import parse_figures

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "tests/cases/pufsa_hold.sp"
TILE  = ROOT / "build/extracted/TILE_PUFSA.spice"
EVDRV = ROOT / "build/extracted/EVDRV_X2.spice"
KIT   = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LIB   = "sky130A/libs.tech/combined/sky130.lib.spice"

# ff at 125 C loses the outcome first: at 1.98 V (vdd + 10 %), then 1.8 V, then 1.62 V. tt and ss
# at 125 C and ff at -40 C still read the bit after 1 us.
CORNERS = {"ff_125C_1v80": ("ff", 125, 1.8), "ff_125C_1v98": ("ff", 125, 1.98)}
WORST   = "ff_125C_1v98"

# reads on either side of the model's hold time, and a second CLK rise just inside it
HOLD_NS  = plan.SA_HOLD_NS
RESPONSE = 0
LOW_NS   = 1000
READS_NS = (10, 50, HOLD_NS - 1, HOLD_NS + 1, 200, 300, 400, 500, 700, LOW_NS)
AGAIN_NS = HOLD_NS - 1

# Y within a tenth of vdd of a rail reads as that bit; between the two it reads neither.
MARGIN = 0.1

# the deck's inputs: PRE_N rises, CLK rises after the gap and falls after HIGH_NS
T_PRE_NS, EDGE_NS, GAP_NS, HIGH_NS = 2.0, 0.05, 5.0, 3.0
T_CLK_NS  = T_PRE_NS + EDGE_NS + GAP_NS
T_FALL_NS = T_CLK_NS + HIGH_NS


# ---- Tile -----------------------------------------------------------------------

def tile_figures(text: str) -> dict[str, float]:
    """The "hold: NAME = VALUE" lines of a run of the deck."""
    return parse_figures("\n".join(line[len("hold: "):] for line in text.splitlines()
                                   if line.startswith("hold: ")))


def simulate(corner: str, folder: Path) -> dict[str, float]:
    for netlist in (TILE, EVDRV):
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing: run `make lib build/extracted/TILE_PUFSA.spice` first")
    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    for kit_file in (LIB, KIT):
        if not os.environ.get("PDK_ROOT") or not (pdk_root / kit_file).is_file():
            pytest.fail(f"PDK_ROOT does not hold {kit_file}")
    process, temp, vdd = CORNERS[corner]
    values = {"lib": pdk_root / LIB, "kit": pdk_root / KIT, "process": process, "temp": temp,
              "vdd": vdd, "tile": TILE, "evdrv": EVDRV, "pre_ns": T_PRE_NS, "edge_ns": EDGE_NS,
              "gap_ns": GAP_NS, "high_ns": HIGH_NS, "low_ns": LOW_NS, "again_ns": AGAIN_NS,
              "reads": " ".join(map(str, READS_NS))}
    text = DECK.read_text()
    for name, value in values.items():
        text = text.replace("{" + name + "}", str(value))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "hold.sp").write_text(text)
    done = run(["ngspice", "-b", "hold.sp"], folder, 900)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    # The kit's model checks are off, as in toss.char. A failed measure prints -10 V, which
    # read_bit refuses; any other complaint fails here.
    complaints = [line for line in (done.stdout + done.stderr).splitlines()
                  if "warning" in line.lower() or ("error" in line.lower() and "measure" not in line)]
    assert not complaints, complaints
    return tile_figures(done.stdout)


def read_bit(fraction: float) -> str:
    """Y as a fraction of vdd, as the bit it reads: 0, 1, or ? between the margins."""
    if not -0.05 <= fraction <= 1.05:
        raise ValueError(f"Y at {fraction} of vdd is past the rails")
    if fraction < MARGIN:
        return "0"
    if fraction > 1 - MARGIN:
        return "1"
    return "?"


def tile_reads(figures: dict[str, float], reads: tuple[int, ...]) -> dict[int, str]:
    """{read time after CLK falls (ns): the bit that Y reads}."""
    missing = [f"y_{ns}" for ns in reads if f"y_{ns}" not in figures]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)} from the deck")
    return {ns: read_bit(figures[f"y_{ns}"]) for ns in reads}


# ---- Model ----------------------------------------------------------------------

def model_reads(reads: tuple[int, ...], folder: Path, again_ns: float | None = None) -> dict[int, str]:
    """{read time after CLK falls (ns): Y of the model}, on the deck's sequence; CLK rises again at
    again_ns if given. Each input changes at the middle of its edge."""
    events = [(T_PRE_NS + EDGE_NS / 2, "pre_n = 1'b1;"), (T_CLK_NS + EDGE_NS / 2, "clk = 1'b1;"),
              (T_FALL_NS + EDGE_NS / 2, "clk = 1'b0;")]
    if again_ns is not None:
        events.append((T_FALL_NS + again_ns + EDGE_NS / 2, "clk = 1'b1;"))
    events += [(T_FALL_NS + ns, f'$display("r{ns} y=%b q=%b qb=%b", y, q, qb);') for ns in reads]
    events.sort(key=lambda event: event[0])

    steps, now = [], 0.0
    for time_ns, statement in events:
        steps.append((round(time_ns - now, 6), statement))
        now = time_ns
    states = model(RESPONSE, steps, folder)
    return {ns: states[f"r{ns}"]["y"] for ns in reads}


# ---- Comparison -------------------------------------------------------------------

def misreads(tile: dict[int, str], model_y: dict[int, str]) -> list[tuple[int, str, str]]:
    """(time, tile, model) wherever the model shows a bit that the tile does not read."""
    if set(tile) != set(model_y):
        raise ValueError(f"read times differ: tile {sorted(tile)}, model {sorted(model_y)}")
    wrong = []
    for ns in sorted(tile):
        if model_y[ns] not in ("0", "1", "x"):
            raise ValueError(f"the model's Y at {ns} ns is {model_y[ns]!r}")
        if model_y[ns] != "x" and model_y[ns] != tile[ns]:
            wrong.append((ns, tile[ns], model_y[ns]))
    return wrong


# ---- Tile against model -----------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One run of the deck a corner, shared by the tests of this module."""
    folder = tmp_path_factory.mktemp("hold")
    done = {}

    def figures(corner: str) -> dict[str, float]:
        if corner not in done:
            done[corner] = simulate(corner, folder / corner)
        return done[corner]
    return figures


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_tile_loses_the_outcome_with_clk_low(runs, corner):
    figures = runs(corner)
    tile = tile_reads(figures, READS_NS)
    print(f"{corner}: tile {tile}, Y lost {figures.get('lost_ns')} ns after CLK falls")
    assert tile[LOW_NS] == str(1 - RESPONSE), tile


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_model_shows_no_outcome_that_the_tile_has_lost(runs, tmp_path, corner):
    tile = tile_reads(runs(corner), READS_NS)
    assert misreads(tile, model_reads(READS_NS, tmp_path)) == []


def test_tile_rereads_after_clk_low_at_the_worst_corner(runs, tmp_path):
    figures = runs(WORST)
    held = tile_reads(figures, tuple(ns for ns in READS_NS if ns <= HOLD_NS))
    assert set(held.values()) == {str(RESPONSE)}, held
    # CLK is high again, and the losing node, 0.16 vdd at the hold time, is pulled back down
    assert figures["clk_again"] > 1 - MARGIN, figures
    assert figures["q_again"] < MARGIN, figures
    assert read_bit(figures["y_again"]) == str(RESPONSE), figures
    assert model_reads((AGAIN_NS + 3,), tmp_path, AGAIN_NS) == {AGAIN_NS + 3: str(RESPONSE)}


# ---- Reading and comparing ----------------------------------------------------------

@pytest.mark.parametrize("fraction, bit", [(0.0999, "0"), (0.1001, "?"), (0.8999, "?"), (0.9001, "1")])
def test_read_bit_just_past_each_margin(fraction, bit):
    assert read_bit(fraction) == bit


@pytest.mark.parametrize("fraction", [-0.051, 1.051])
def test_read_bit_refuses_a_value_past_the_rails(fraction):
    with pytest.raises(ValueError):
        read_bit(fraction)


@pytest.mark.parametrize("tile, model_y", [("0", "1"), ("1", "0"), ("?", "0"), ("?", "1")])
def test_a_bit_that_the_tile_does_not_read_is_a_misread(tile, model_y):
    assert misreads({5: "0", 9: tile}, {5: "0", 9: model_y}) == [(9, tile, model_y)]


@pytest.mark.parametrize("tile", ["0", "1", "?"])
def test_x_is_never_a_misread(tile):
    assert misreads({9: tile}, {9: "x"}) == []


def test_misreads_are_listed_in_time_order():
    assert misreads({9: "1", 5: "1"}, {5: "0", 9: "0"}) == [(5, "1", "0"), (9, "1", "0")]


@pytest.mark.parametrize("tile, model_y", [({5: "0"}, {5: "0", 9: "0"}), ({5: "0", 9: "0"}, {5: "0"}),
                                           ({5: "0"}, {5: "z"}), ({5: "0"}, {5: ""})])
def test_misreads_refuse_unmatched_or_garbled_reads(tile, model_y):
    with pytest.raises(ValueError):
        misreads(tile, model_y)


# the last: a read that the deck could not take, printed as -10 V
@pytest.mark.parametrize("text", ["", "hold: y_10 = 0.0\n", "hold: y_10 = 0.0\nhold: y_50 = low\n",
                                  "y_10 = 0.0\ny_50 = 0.0\n", "hold: y_10 = 0.0\nhold: y_50 = -5.05051\n"])
def test_tile_reads_refuse_a_missing_or_garbled_run(text):
    with pytest.raises(ValueError):
        tile_reads(tile_figures(text), (10, 50))


def test_tile_reads_take_each_read():
    figures = tile_figures("hold: y_10 = 1e-05\nhold: q_10 = 0.01\nhold: y_50 = 0.99\n")
    assert tile_reads(figures, (10, 50)) == {10: "0", 50: "1"}
