# ==============================================================================
# test_offset_bench.py
# Sign, resolution and die of the offset bench's search
# ==============================================================================

import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from tests.cases import CASES, filled
from tests.runner import run
from tests.test_probe_bisect import (R_OHM, VDD_V, bench, printed, read_flip, run_ok,
                                     steps_na)

ROOT          = Path(__file__).resolve().parents[1]
DECK          = ROOT / "benches/offset_pufcc.sp"
LIMITS        = ROOT / "signoff/toss.limits.toml"
NETLIST       = ROOT / "build/netlist/TILE_PUFCC.spice"
SEED          = 7
RUN_TIMEOUT_S = 300  # a guard against a hung process, not a loop bound


def deck_param(name: str) -> float:
    """A .param of the offset bench."""
    found = re.findall(rf"^\.param {name}\s*=\s*(\S+)\s*$", DECK.read_text(), re.M)
    assert len(found) == 1, f"{name}: {found} in {DECK}"
    return float(found[0])


def resolution_limit() -> float:
    rows = [s for s in tomllib.loads(LIMITS.read_text())["spec"] if s["name"] == "pufcc_resolution"]
    assert len(rows) == 1
    return float(rows[0]["max"])


# ---- Sign --------------------------------------------------------------------

def test_a_die_favouring_1_has_a_positive_offset(tmp_path):
    # the linear read-out flips at Ioff = -37.3 nA, so with no injection it reads 1
    log = run_ok(tmp_path, bench(-37.3))
    steps = re.findall(r"^step i_na = (\S+) resp = (\S+)$", log, re.M)
    assert steps[2] == ("0", "1"), steps
    assert printed(log, "offset_na") == pytest.approx(37.3, abs=printed(log, "resolution_na"))
    assert read_flip(log) == pytest.approx(-37.3, abs=printed(log, "resolution_na"))


def test_a_die_favouring_0_has_a_negative_offset(tmp_path):
    log = run_ok(tmp_path, bench(37.3))
    assert re.findall(r"^step i_na = 0 resp = (\S+)$", log, re.M) == ["0"]
    assert printed(log, "offset_na") == pytest.approx(-37.3, abs=printed(log, "resolution_na"))


# ---- Resolution at the bench's own bracket and steps ---------------------------

@pytest.mark.parametrize("fewer, holds", [(0, True), (1, False)])
def test_one_step_too_few_misses_the_resolution(tmp_path, fewer, holds):
    bracket, doublings = deck_param("bracket_na"), int(deck_param("max_doublings"))
    steps = int(deck_param("bisect_steps")) - fewer
    last = bracket * 2 ** doublings
    flip_na = 0.83 * last  # found only after the last doubling, the widest final bracket
    half_vdd_na = VDD_V / 2 / R_OHM * 1e9
    text = filled("linear_bisect.sp", VDD_V=VDD_V, BRACKET_NA=f"{bracket:g}",
                  MAX_DOUBLINGS=doublings, BISECT_STEPS=steps, R_OHM=f"{R_OHM:g}",
                  I0_NA=f"{half_vdd_na - flip_na:.6f}", IOFF_FROM="0", IOFF_TO="out")
    log = run_ok(tmp_path, text)
    resolution = printed(log, "resolution_na")
    assert resolution == pytest.approx(2 * last / 2 ** steps, rel=1e-9)
    assert abs(read_flip(log) - flip_na) <= resolution / 2 + 1e-6
    assert len(steps_na(log)) == 2 * (doublings + 1) + steps
    assert (resolution <= resolution_limit()) == holds, resolution


# ---- DR9: the die stays the same through the search ------------------------------

def dr9_deck() -> str:
    """offset_pufcc.sp on the schematic of TILE_PUFCC with mismatch, then dr9_reprobe.ctl."""
    assert NETLIST.is_file(), f"{NETLIST} is not built: make layout"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    lib = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert lib.is_file(), lib
    body = DECK.read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    body = re.sub(r"^\.end\s*\Z", ".include dr9_reprobe.ctl\n.end\n", body, flags=re.M)
    assert ".include dr9_reprobe.ctl" in body
    head = (f"* dr9 same die\n.lib {lib} tt_mm\n.temp 25\n.param vdd=1.8\n"
            f".option seed={SEED}\n.include {NETLIST}\n")
    return head + body


def test_one_die_probed_again_reads_the_same(tmp_path):
    """DR9: the first step and both final ends, probed again after the search, read as before."""
    shutil.copy(CASES / "dr9_reprobe.ctl", tmp_path / "dr9_reprobe.ctl")
    (tmp_path / "deck.sp").write_text(dr9_deck())
    done = run(["ngspice", "-b", "deck.sp"], tmp_path, RUN_TIMEOUT_S)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    flip, resolution = read_flip(log), printed(log, "resolution_na")
    assert flip is not None, log

    first = re.findall(r"^v_read\s+=\s+(\S+)", log, re.M)[0]
    steps = re.findall(r"^step i_na = (\S+) resp = (\S+)$", log, re.M)
    again = re.findall(r"^again i_na = (\S+) v_read = (\S+)$", log, re.M)
    assert len(again) == 3, log
    half = 1.8 / 2
    # first step: the same read to the printed digits
    assert float(again[0][0]) == float(steps[0][0])
    assert float(again[0][1]) == pytest.approx(float(first), rel=1e-5, abs=1e-9)
    # final ends: still on either side of the flip, 'resolution_na' apart
    lo, hi = (float(again[k][0]) for k in (1, 2))
    assert hi - lo == pytest.approx(resolution, rel=1e-3) and lo < flip < hi
    r_lo = int(printed(log, "r_lo"))
    assert (float(again[1][1]) > half) == bool(r_lo)
    assert (float(again[2][1]) > half) != bool(r_lo)
