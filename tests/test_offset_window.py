# ==============================================================================
# test_offset_window.py
# The offset read against later and earlier reads (DR25)
# ==============================================================================

import re
import shutil
from pathlib import Path

import pytest

from tests.cases import CASES, filled
from tests.runner import run
from tests.test_offset_bench import number, search
from tests.test_offset_scale import signoff_run

ROOT   = Path(__file__).resolve().parents[1]
RUNS   = ROOT / "build/signoff/toss/spec/offset_pufcc"
CORNER = "ss_100C_1v60"
VDD_V  = 1.6

pytestmark = pytest.mark.after_signoff


def window_s(deck: str) -> float:
    found = re.findall(r"^\.param window_ss\s*=\s*(\S+)n\s*$", deck, re.M)
    assert len(found) == 1, found
    return float(found[0]) * 1e-9


def late_reads(tmp_path: Path, deck: str, injections_na: list[float], after_s: list[float]) -> dict:
    """{(injection, time after EQ's half swing): V(Y)} on signoff's own deck and netlist."""
    parts = re.split(r"^\.control\s*$", deck, flags=re.M)
    assert len(parts) >= 3, "the deck has no own control block before the search"
    bench = parts[0] + ".control" + parts[1]
    reads = filled("window_reads.ctl", INJECTIONS_NA=" ".join(f"{x:.6f}" for x in injections_na),
                   AFTER_RELEASE=" ".join(f"{x:.6e}" for x in after_s), LAST_AFTER=f"{max(after_s):.6e}")
    shutil.copy(RUNS / CORNER / "cells.spice", tmp_path / "cells.spice")
    (tmp_path / "deck.sp").write_text(bench + reads + "\n.end\n")
    done = run(["ngspice", "-b", "deck.sp"], tmp_path, 600)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "rror" not in log, log
    found = {}
    for i_na, after, v_read in re.findall(r"^late i_na = (\S+) after = (\S+) v_read = (\S+)$", log, re.M):
        found[(round(number(i_na), 3), round(number(after) * 1e12))] = number(v_read)
    assert len(found) == len(injections_na) * len(after_s), log
    return found


def test_the_flip_holds_at_three_times_the_window(tmp_path):
    """The second method: the certifying pair, read again at three windows, still reads 0 then 1."""
    deck, log = signoff_run(RUNS / CORNER)
    result = search(log)
    assert result is not None, log
    low = result["flip_na"] - result["resolution_na"] / 2
    high = result["flip_na"] + result["resolution_na"] / 2
    late = 3 * window_s(deck)
    reads = late_reads(tmp_path, deck, [low, high], [late])
    assert reads[(round(low, 3), round(late * 1e12))] < VDD_V / 2
    assert reads[(round(high, 3), round(late * 1e12))] > VDD_V / 2


def test_the_old_read_shows_its_bias(tmp_path):
    """A read 1 ns after release, as the bench first had it, still gives 0 100 nA above the flip."""
    deck, log = signoff_run(RUNS / CORNER)
    result = search(log)
    assert result is not None, log
    above = result["flip_na"] + 100
    old, window = 0.975e-9, window_s(deck)
    reads = late_reads(tmp_path, deck, [above], [old, window])
    assert reads[(round(above, 3), round(old * 1e12))] < VDD_V / 2
    assert reads[(round(above, 3), round(window * 1e12))] > VDD_V / 2
