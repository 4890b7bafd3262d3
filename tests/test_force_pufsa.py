# ==============================================================================
# test_force_pufsa.py
# The force benches of PUFSA_X1 on behavioural stubs
# ==============================================================================

import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from tests.cases import filled

ROOT          = Path(__file__).resolve().parents[1]
CONFIG        = ROOT / "signoff/toss.toml"
RUN_TIMEOUT_S = 120
TAU_PS        = 100
VDD           = 1.8

# a tile that precharges to vdd, holds 0.97 and 0.95 of vdd through the gap and splits fully
STUB = {"VDD_V": VDD, "PRE_FRAC": 1, "Q_GAP": 0.97, "QB_GAP": 0.95, "Q_PLUS": 1, "Q_MINUS": 0,
        "Y_PLUS": 0.98, "Y_MINUS": 0.01, "I_GAP": "2.5u", "I_EDGE": "1m", "I_ACTIVE": "10u"}

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
FAILED = re.compile(r"^\s*meas \w+ (\w+) .* failed!$", re.M)


def may_fail(bench: str) -> set[str]:
    benches = tomllib.loads(CONFIG.read_text())["bench"]
    return {name for b in benches if b["name"] == bench for name in b.get("may_fail", [])}


def figures(log: str, bench: str) -> dict[str, float]:
    """Every 'name = number' line of a run; an error other than a listed measure's raises."""
    allowed = may_fail(bench)
    for name in FAILED.findall(log):
        if name not in allowed:
            raise RuntimeError(f"measure {name} failed and is not in may_fail of {bench}")
    for line in log.splitlines():
        if "rror" in line and not re.match(rf"Error: measure\s+({'|'.join(allowed)})\s", line):
            raise RuntimeError(f"the run failed: {line.strip()}")

    found = {}
    for name, text in FIGURE.findall(log):
        if name in found:
            raise RuntimeError(f"{name} is printed twice")
        value = float(text)
        if not math.isfinite(value):
            raise RuntimeError(f"{name} = {text}")
        found[name] = value
    return found


def run_bench(folder: Path, bench: str, **changes) -> dict[str, float]:
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    deck = filled("stub_pufsa.sp", **{**STUB, **changes}) + (ROOT / f"benches/{bench}.sp").read_text()
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=RUN_TIMEOUT_S)
    assert done.returncode == 0, done.stdout + done.stderr
    return figures(done.stdout + done.stderr, bench)


def settle_ps(start: float, end: float, level: float) -> float:
    """Time for a node moving from start to end through TAU_PS to pass level."""
    return TAU_PS * math.log((end - start) / (end - level))


# ---- Tile --------------------------------------------------------------------------

def test_the_figures_of_a_stated_tile(tmp_path):
    got = run_bench(tmp_path, "force_pufsa")
    assert got["forced_frac"] == pytest.approx(0.98, abs=1e-4)
    assert got["y_plus_frac"] == pytest.approx(0.98, abs=1e-4)
    assert got["y_minus_frac"] == pytest.approx(0.01, abs=1e-4)
    assert got["hold_min_frac"] == pytest.approx(0.95, abs=1e-4)

    # The mean leaves out a spike of 1 mA on PRE_N's rising edge, which would add about 10 uA.
    assert got["gap_supply_ua"] == pytest.approx(2.5, rel=1e-3)

    # 10 uA through the evaluation and after PRE_N falls, each from its half swing 25 ps in
    active_ns = 2 * (1 - 0.025)
    assert got["energy_fj"] == pytest.approx(10e-6 * VDD * active_ns * 1e6, rel=0.01)

    # QB falls from 0.95 and Q rises from 0.97; the split of 0.9 vdd comes when 0.98 of vdd has decayed
    # to 0.1 of it. CLK and PRE_N are at half swing 25 ps into their edges.
    assert got["resolve_plus_ps"] == pytest.approx(TAU_PS * math.log(0.98 / 0.1), abs=5)
    assert got["resolve_minus_ps"] == pytest.approx(TAU_PS * math.log(1.02 / 0.1), abs=5)
    assert got["eval_delay_ps"] == pytest.approx(settle_ps(1, 0.01, 0.5), abs=5)
    assert got["restore_ps"] == pytest.approx(settle_ps(0, 1, 0.99), abs=5)


@pytest.mark.parametrize("q_gap, qb_gap", [(0.97, 0.95), (0.95, 0.97)])
def test_hold_min_takes_the_lower_output(tmp_path, q_gap, qb_gap):
    got = run_bench(tmp_path, "force_pufsa", Q_GAP=q_gap, QB_GAP=qb_gap)
    assert got["hold_min_frac"] == pytest.approx(0.95, abs=1e-4)


@pytest.mark.parametrize("q_gap, qb_gap", [(1.06, 1.03), (1.03, 1.06)])
def test_hold_max_takes_the_higher_output(tmp_path, q_gap, qb_gap):
    got = run_bench(tmp_path, "force_pufsa", Q_GAP=q_gap, QB_GAP=qb_gap)
    assert got["hold_max_frac"] == pytest.approx(1.06, abs=1e-4)


@pytest.mark.parametrize("y_plus, y_minus, forced", [(0.93, 0.02, 0.93), (0.99, 0.06, 0.94)])
def test_forced_takes_the_worse_outcome(tmp_path, y_plus, y_minus, forced):
    got = run_bench(tmp_path, "force_pufsa", Y_PLUS=y_plus, Y_MINUS=y_minus)
    assert got["forced_frac"] == pytest.approx(forced, abs=1e-4)


@pytest.mark.parametrize("changes, name", [({"Q_PLUS": 0.945}, "resolve_plus_ps"),
                                           ({"Q_MINUS": 0.055}, "resolve_minus_ps")])
def test_a_split_just_short_of_0_9_vdd_has_no_resolve_figure(tmp_path, changes, name):
    got = run_bench(tmp_path, "force_pufsa", **changes)
    assert name not in got
    assert got["forced_frac"] == pytest.approx(0.98, abs=1e-4)


@pytest.mark.parametrize("changes, name", [({"Q_PLUS": 0.955}, "resolve_plus_ps"),
                                           ({"Q_MINUS": 0.045}, "resolve_minus_ps")])
def test_a_split_just_past_0_9_vdd_has_a_late_resolve_figure(tmp_path, changes, name):
    got = run_bench(tmp_path, "force_pufsa", **changes)
    assert got[name] > 400


def test_a_restore_just_short_of_0_99_vdd_has_no_figure(tmp_path):
    assert "restore_ps" not in run_bench(tmp_path, "force_pufsa", PRE_FRAC=0.985)


def test_a_restore_just_past_0_99_vdd_has_a_figure(tmp_path):
    assert run_bench(tmp_path, "force_pufsa", PRE_FRAC=0.995)["restore_ps"] > 0


@pytest.mark.parametrize("y_minus, delay", [(0.51, False), (0.49, True)])
def test_eval_delay_only_where_y_falls_past_half(tmp_path, y_minus, delay):
    got = run_bench(tmp_path, "force_pufsa", Y_MINUS=y_minus)
    assert ("eval_delay_ps" in got) == delay
    assert got["forced_frac"] == pytest.approx(1 - y_minus, abs=1e-4)


# ---- Bare cell ---------------------------------------------------------------------

@pytest.mark.parametrize("q_plus, q_minus, forced", [(0.97, 0.01, 0.97), (0.995, 0.04, 0.96)])
def test_the_cell_bench_takes_the_worse_outcome(tmp_path, q_plus, q_minus, forced):
    got = run_bench(tmp_path, "force_pufsa_cell", Q_PLUS=q_plus, Q_MINUS=q_minus)
    assert got["cell_forced_frac"] == pytest.approx(forced, abs=1e-4)
    assert got["cell_gap_supply_ua"] == pytest.approx(2.5, rel=1e-3)


# ---- The runs' reader ----------------------------------------------------------------

def test_figures_refuse_a_failed_measure_off_the_list():
    log = "Error: measure  y_plus  trig(TARG) : out of interval\n meas tran y_plus find v(y) failed!\n"
    with pytest.raises(RuntimeError):
        figures(log, "force_pufsa")


def test_figures_take_a_failed_measure_on_the_list():
    log = ("Error: measure  q_plus  trig(TARG) : out of interval\n"
           " meas tran q_plus trig v(clk) val=0.9 rise=1 targ v(dq) val=1.62 rise=1 failed!\n"
           "forced_frac = 1.0\n")
    assert figures(log, "force_pufsa") == {"forced_frac": 1.0}


@pytest.mark.parametrize("log", ["forced_frac = 1\nforced_frac = 1\n", "forced_frac = nan\n",
                                 "Error: no such vector y\n"])
def test_figures_refuse_a_garbled_run(log):
    with pytest.raises((RuntimeError, ValueError)):
        figures(log, "force_pufsa")
