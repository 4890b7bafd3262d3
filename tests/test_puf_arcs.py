# ==============================================================================
# test_puf_arcs.py
# PUF arcs of the Liberty files against a second simulation
# ==============================================================================

import math
import os
import re
from pathlib import Path

import pytest

from tests.runner import run

ROOT    = Path(__file__).resolve().parents[1]
DECK    = ROOT / "tests/cases/pufcc_arc.sp"
NETLIST = ROOT / "build/extracted/PUFCC_X1.spice"

# The Liberty point: EQ slew 0.05 ns (20-80 %), 1 fF on Q and on QB.
SLEW_NS = 0.05
LOAD_FF = 1.0

# Offset sigma of TILE_PUFCC from the certified search, signoff run on commit 8ea0b56, and the stated
# probability that a 32-bit block holds an unresolved bit. Residual = P sqrt(2 pi) / 64 sigma,
# computed here apart from toss.char.
SIGMA_NA    = {"tt_025C_1v80": 2538.3, "ss_100C_1v60": 2465.7}
PROBABILITY = 1e-6

CORNERS = {"tt_025C_1v80": ("tt", 25, 1.8), "ss_100C_1v60": ("ss", 100, 1.6)}

# Within 0.5 % at the slow corner, where Q's rise and fall differ by about 2 %, so a swapped edge
# fails too; 2 % at the typical corner, where they differ by about 20 %.
TOLERANCE = {"tt_025C_1v80": 0.02, "ss_100C_1v60": 0.005}


def liberty_point(corner: str, pin: str, table: str, cell_name: str = "PUFCC_X1") -> float:
    """Value at the first index of both axes of one table of a cell in the committed Liberty file."""
    text = (ROOT / f"lib/toss__{corner}.lib").read_text()
    start = text.index(f"cell ({cell_name})")
    end = text.find("\n  cell (", start)
    cell = text[start:end if end > 0 else len(text)]
    block = cell[cell.index(f"pin ({pin})"):]
    table_text = block[block.index(f"{table} ("):]
    index_1 = re.search(r'index_1 \("([^"]*)"\)', table_text).group(1)
    index_2 = re.search(r'index_2 \("([^"]*)"\)', table_text).group(1)
    assert float(index_1.split(",")[0]) == SLEW_NS and float(index_2.split(",")[0]) * 1e3 == LOAD_FF
    values = re.search(r'values \("([^"]*)"', table_text).group(1)
    return float(values.split(",")[0])


def arc_figures(tmp_path: Path, deck: Path, values: dict, needs: set[str]) -> dict[str, float]:
    """The "arc: NAME = VALUE" lines of one ngspice run of a deck, its {names} filled in."""
    text = deck.read_text()
    values = {"lib": Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice", **values}
    for name, value in values.items():
        text = text.replace("{" + name + "}", str(value))
    (tmp_path / "arc.sp").write_text(text)
    done = run(["ngspice", "-b", "arc.sp"], tmp_path, 900)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = {}
    for line in done.stdout.splitlines():
        if line.startswith("arc: "):
            name, value = line[5:].split("=")
            figures[name.strip()] = float(value)
    assert needs <= set(figures), done.stdout[-2000:]
    return figures


def second_simulation(tmp_path: Path, corner: str, offset_na: float, steps: int) -> dict[str, float]:
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run `make lib` first")
    process, temp, vdd = CORNERS[corner]
    ramp_ns = SLEW_NS / 0.6
    read_ns = 9.0
    figures = arc_figures(tmp_path, DECK, {
        "netlist": NETLIST, "process": process, "temp": temp, "vdd": vdd, "t_fall": 3 + ramp_ns,
        "load_ff": LOAD_FF, "offset_na": offset_na, "steps": steps, "t_read": read_ns,
        "t_read_stop": read_ns + 0.05, "half": vdd / 2, "high": 0.8 * vdd, "low": 0.2 * vdd},
        {"q_rise_ns", "q_fall_ns"})
    return {"rise": figures["q_rise_ns"] * 1e9, "fall": figures["q_fall_ns"] * 1e9}


# At the residual offset the search must end far below it (20000 nA / 2^36 = 3e-7 nA); at one sigma
# 20 steps (0.02 nA) will do.
@pytest.mark.parametrize("corner, sigmas, steps", [("ss_100C_1v60", None, 36), ("tt_025C_1v80", 1.0, 20)])
def test_q_arcs_match_a_second_simulation(tmp_path, corner, sigmas, steps):
    sigma = SIGMA_NA[corner]
    offset_na = sigma * sigmas if sigmas else PROBABILITY * math.sqrt(2 * math.pi) / 64 * sigma
    table = {"rise": liberty_point(corner, "Q", "cell_rise"), "fall": liberty_point(corner, "Q", "cell_fall")}
    tolerance = TOLERANCE[corner]
    assert abs(table["rise"] - table["fall"]) > 2 * tolerance * table["rise"], \
        "rise and fall are too close for this tolerance to tell a swapped edge"
    measured = second_simulation(tmp_path, corner, offset_na, steps)
    print(f"{corner}: offset {offset_na:.6g} nA, table {table}, second simulation {measured}")
    for edge in ("rise", "fall"):
        assert measured[edge] == pytest.approx(table[edge], rel=tolerance), (edge, measured, table)


# ---- PUFSA_X1 -----------------------------------------------------------------------

SA_DECK    = ROOT / "tests/cases/pufsa_arc.sp"
SA_NETLIST = ROOT / "build/extracted/PUFSA_X1.spice"

# Offset sigma of TILE_PUFSA from the tile's schematic Monte Carlo (run sa-53aac1b), as toss.char
# states it.
SA_SIGMA_NA = {"tt_025C_1v80": 7847.0, "ss_100C_1v60": 4806.0}

# The cell evaluates from CLK at 2 ns, after PRE_N has risen at 1.5 ns; Q's fall is timed from CLK
# at 50 % to Q at 20 %, and its transition is the 35-20 % time times four.
SA_TOLERANCE = 0.005


def sa_second_simulation(tmp_path: Path, corner: str, offset_na: float, steps: int) -> dict[str, float]:
    if not SA_NETLIST.is_file():
        pytest.fail(f"{SA_NETLIST} is missing: run `make lib` first")
    process, temp, vdd = CORNERS[corner]
    read_ns = 8.0
    figures = arc_figures(tmp_path, SA_DECK, {
        "netlist": SA_NETLIST, "process": process, "temp": temp, "vdd": vdd,
        "t_clk_high": 2 + SLEW_NS / 0.6, "load_ff": LOAD_FF, "offset_na": offset_na, "steps": steps,
        "t_read": read_ns, "t_read_stop": read_ns + 0.05, "half": vdd / 2, "near": 0.35 * vdd,
        "low": 0.2 * vdd}, {"q_fall_ns", "q_slew_ns", "qb_low_v", "qb_end_v"})
    # QB wins: it dips but never reaches the 35 % threshold, and it is back at VPWR at the read
    assert figures["qb_low_v"] > 0.35 * vdd and figures["qb_end_v"] > 0.9 * vdd, figures
    return {"cell_fall": figures["q_fall_ns"] * 1e9, "fall_transition": figures["q_slew_ns"] * 1e9}


def test_pufsa_q_fall_matches_a_second_simulation(tmp_path):
    # Q falls in the runs below the flip point. Q's and QB's tables differ by 0.04 % on the
    # extraction, so this comparison cannot tell one from the other; test_char holds the sides apart.
    # A swapped edge has no cell_fall table, and the delay and the transition differ sixfold.
    corner = "ss_100C_1v60"
    offset_na = PROBABILITY * math.sqrt(2 * math.pi) / 64 * SA_SIGMA_NA[corner]
    table = {kind: liberty_point(corner, "Q", kind, "PUFSA_X1") for kind in ("cell_fall", "fall_transition")}
    measured = sa_second_simulation(tmp_path, corner, offset_na, 36)
    print(f"{corner}: offset {offset_na:.6g} nA, table {table}, second simulation {measured}")
    for kind in table:
        assert measured[kind] == pytest.approx(table[kind], rel=SA_TOLERANCE), (kind, measured, table)
