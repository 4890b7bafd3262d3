# ==============================================================================
# test_offset_ratio.py
# The offset-ratio stand-in check on written tables
# ==============================================================================

from pathlib import Path

import pytest

from tests.runner import load_script

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/toss.limits.toml"
GOAL   = "pufcc_offset_ratio_tt"
CORNER = "tt_025C_1v80"
HEADER = "row,where,value,unit,netlist\n"


offset_ratio = load_script(ROOT / "benches/offset_ratio.py")


def values(tmp_path, systematic="7.3", sigma="3241", netlist="layout", samples=30, extra=""):
    path = tmp_path / "values.csv"
    path.write_text(HEADER
                    + f"pufcc_systematic_tt,{CORNER},{systematic},nA,{netlist}\n"
                    + f'pufcc_sigma_tt,"{CORNER}, sigma of {samples} samples",{sigma},nA,{netlist}\n'
                    + f"pufcc_resolution,{CORNER},4.8828125,nA,{netlist}\n" + extra)
    return path


def run(path, limits=LIMITS, goal=GOAL):
    return offset_ratio.main([str(path), str(limits), goal, CORNER])


# ---- The bound ---------------------------------------------------------------

def test_the_locked_goal_is_read():
    limits = offset_ratio.tomllib.loads(LIMITS.read_text())
    assert offset_ratio.goal_of(limits, GOAL) == ("pufcc_systematic_tt", "pufcc_sigma_tt", 0.1, 30)


@pytest.mark.parametrize("systematic, code", [("99.99", 0), ("100", 0), ("100.01", 1), ("2058.1", 1)])
def test_just_past_the_bound_fails(tmp_path, systematic, code, capsys):
    assert run(values(tmp_path, systematic=systematic, sigma="1000")) == code
    assert ("missed" in capsys.readouterr().out) == (code == 1)


def test_the_rows_are_not_swapped(tmp_path):
    # a ratio of sigma over offset would pass a large offset
    assert run(values(tmp_path, systematic="3000", sigma="100")) == 1
    assert run(values(tmp_path, systematic="100", sigma="3000")) == 0


# ---- Inputs that must fail ---------------------------------------------------

@pytest.mark.parametrize("change", [
    {"sigma": "0"}, {"sigma": "-5"}, {"systematic": "-1"}, {"systematic": "nan"},
    {"sigma": "inf"}, {"systematic": "7.3 nA"}, {"netlist": "schematic"}, {"samples": 20},
    {"extra": f"pufcc_systematic_tt,{CORNER},1.0,nA,layout\n"},
    {"extra": "pufcc_resolution,tt_025C_1v80,4.88\n"},
])
def test_a_garbled_table_is_unread(tmp_path, change, capsys):
    assert run(values(tmp_path, **change)) == 2
    assert "unread" in capsys.readouterr().out


@pytest.mark.parametrize("lines", ["", "row,where,value\n", HEADER,
                                   HEADER + f"pufcc_systematic_tt,{CORNER},7.3,nA,layout\n"])
def test_a_short_table_is_unread(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(lines)
    assert run(path) == 2


def test_a_missing_table_or_limits_is_unread(tmp_path):
    assert run(tmp_path / "values.csv") == 2
    assert run(values(tmp_path), limits=tmp_path / "limits.toml") == 2
    (tmp_path / "limits.toml").write_text("[[goal]\n")
    assert run(values(tmp_path), limits=tmp_path / "limits.toml") == 2


def test_an_unknown_goal_or_corner_is_unread(tmp_path):
    assert run(values(tmp_path), goal="nokit_offset_ratio_tt") == 2
    assert offset_ratio.main([str(values(tmp_path)), str(LIMITS), GOAL, "ss_100C_1v60"]) == 2
    assert offset_ratio.main([str(values(tmp_path)), str(LIMITS), GOAL]) == 2


def test_a_goal_over_no_sigma_row_is_unread(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "pufcc_sigma_tt"\nmax = 1\n'
                      '[[goal]]\nfigure = "r"\nvalue = "spec.pufcc_systematic_tt / spec.pufcc_sigma_tt"\n'
                      'max = 0.1\n')
    assert run(values(tmp_path), limits=limits, goal="r") == 2
