# ==============================================================================
# test_offset_scale.py
# Scale of the offset search against a fixed current
# ==============================================================================

import re
import shutil
from pathlib import Path

import pytest

from tests.runner import run
from tests.test_offset_bench import search

ROOT          = Path(__file__).resolve().parents[1]
SEARCH        = ROOT / "benches/flip_search.ctl"
RUNS          = ROOT / "build/signoff/toss/spec/offset_pufcc"
CORNER        = "tt_025C_1v80"
FIXED_NA      = 1000
RUN_TIMEOUT_S = 600


# ---- Signoff's run and the copy -------------------------------------------------

def signoff_run(folder: Path) -> tuple[str, str]:
    """The deck and the log of one of signoff's offset runs."""
    for name in ("run.sp", "run.log", "cells.spice"):
        assert (folder / name).is_file(), f"{folder / name} is missing: run signoff run signoff/toss.toml"
    return (folder / "run.sp").read_text(), (folder / "run.log").read_text()


def flip(log: str) -> dict:
    result = search(log)
    assert result is not None, f"the search gave no offset:\n{log}"
    return result


def fixed_source(deck: str, current_na: float) -> str:
    """A current source from QB into Q on the injection window's own points, scaled to current_na.

    It flows only from release on, as the injection does, because during equalise it would hold Q
    above QB by its drop across the equaliser and so change the die that the search sees."""
    found = re.findall(r"^Vwindow\s+window\s+0\s+pwl\((.*)\)\s*$", deck, re.M)
    assert len(found) == 1, f"the deck has no one injection window: {found}"
    words = re.findall(r"\{[^}]*\}|[^\s{}]+", found[0])
    assert len(words) % 2 == 0, f"the window's points are not in pairs: {found[0]}"
    points = []
    for time, level in zip(words[::2], words[1::2]):
        points += [time, f"{float(level) * current_na * 1e-9:.6g}"]
    return f"Ifixed qb q pwl({' '.join(points)})"


def with_fixed_source(deck: str, current_na: float) -> str:
    """Signoff's deck with the source added, its own control block, then flip_search.ctl."""
    parts = re.split(r"^\.control\s*$", deck, flags=re.M)
    assert len(parts) >= 3, "the deck has no own control block before the search"
    circuit = parts[0].rstrip("\n") + "\n" + fixed_source(deck, current_na) + "\n"
    return circuit + ".control" + parts[1] + f".include {SEARCH.name}\n.end\n"


# ---- The shift --------------------------------------------------------------------

@pytest.mark.after_signoff
def test_a_fixed_microampere_moves_the_flip_by_its_size(tmp_path):
    """A fixed 1 uA from QB into Q, written in the deck, moves the flip by -1000 nA."""
    folder = RUNS / CORNER
    deck, log = signoff_run(folder)
    before = flip(log)

    shutil.copy(folder / "cells.spice", tmp_path / "cells.spice")
    shutil.copy(SEARCH, tmp_path / SEARCH.name)
    (tmp_path / "deck.sp").write_text(with_fixed_source(deck, FIXED_NA))
    done = run(["ngspice", "-b", "deck.sp"], tmp_path, RUN_TIMEOUT_S)
    assert done.returncode == 0, done.stdout + done.stderr
    after = flip(done.stdout + done.stderr)

    shift_na = after["flip_na"] - before["flip_na"]
    resolution_na = max(before["resolution_na"], after["resolution_na"])
    assert abs(shift_na + FIXED_NA) <= resolution_na, (
        f"flip {before['flip_na']:.4g} nA, with the fixed source {after['flip_na']:.4g} nA: "
        f"shift {shift_na:.4g} nA against -{FIXED_NA} nA, resolution {resolution_na:g} nA")


# ---- Missing or garbled input --------------------------------------------------------

WINDOW = "Vwindow window 0 pwl(0 0 {t_rel} 0 {t_rel + 10p} 1)\n"


def test_the_source_follows_the_window():
    assert fixed_source(WINDOW, FIXED_NA) == "Ifixed qb q pwl(0 0 {t_rel} 0 {t_rel + 10p} 1e-06)"


@pytest.mark.parametrize("deck", ["", WINDOW.replace("1)", "1 2n)"), WINDOW.replace(" 1)", " {on})"),
                                  WINDOW + WINDOW])
def test_a_window_that_cannot_be_followed_fails(deck):
    with pytest.raises((AssertionError, ValueError)):
        fixed_source(deck, FIXED_NA)


@pytest.mark.parametrize("missing", ["run.sp", "run.log", "cells.spice"])
def test_a_missing_file_of_the_run_fails(tmp_path, missing):
    for name in ("run.sp", "run.log", "cells.spice"):
        if name != missing:
            (tmp_path / name).write_text("* present\n")
    with pytest.raises(AssertionError, match=missing):
        signoff_run(tmp_path)


LOG = ("end i_na = -10000 response = 0 resolved = 1\nend i_na = 10000 response = 1 resolved = 1\n"
       "read i_na = -2.28 response = 0 v_read = 0\nread i_na = 7.72 response = 1 v_read = 1.8\n"
       "flip_na = 2.72\noffset_na = -2.72\nabs_offset_na = 2.72\nresolution_na = 10\nruns = 4\n")


def test_a_whole_log_gives_its_flip():
    assert flip(LOG)["flip_na"] == pytest.approx(2.72)


@pytest.mark.parametrize("old, new", [
    ("flip_na = 2.72\n", "search: no offset\n"),
    ("flip_na = 2.72\noffset_na = -2.72\nabs_offset_na = 2.72\nresolution_na = 10\n",
     "search: no offset\n"),
    ("resolution_na = 10", "resolution_na = 1O"),
    ("runs = 4\n", ""),
])
def test_a_refused_search_or_an_unparsed_log_fails(old, new):
    with pytest.raises((AssertionError, RuntimeError, ValueError)):
        flip(LOG.replace(old, new))
