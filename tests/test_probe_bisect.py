# ==============================================================================
# test_probe_bisect.py
# bisect.ctl and the probe log readers on a linear bench
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.cases import filled
from tests.runner import load_script

ROOT   = Path(__file__).resolve().parents[1]
PROBES = ROOT / "benches/probes"

VDD_V           = 1.8
R_OHM           = 10e6  # 10 mV per nA at out
BRACKET_NA      = 100
MAX_DOUBLINGS   = 2
BISECT_STEPS    = 10
MAX_EVALUATIONS = 2 * (MAX_DOUBLINGS + 1) + BISECT_STEPS
RUN_TIMEOUT_S   = 60

# tests that assert a known wrong result, as (test id, what is wrong)
KNOWN_MISSES = []


run_probes    = load_script(PROBES / "run_probes.py")
read_flip     = run_probes.flip_na
delay_figures = run_probes.delay_figures


# ---- Linear bench ------------------------------------------------------------

def bench(flip_na: float, falling: bool = False) -> str:
    """Deck whose read-out flips at Ioff = flip_na."""
    half_vdd_na = VDD_V / 2 / R_OHM * 1e9
    i0_na = half_vdd_na + flip_na if falling else half_vdd_na - flip_na
    ioff_from, ioff_to = ("out", "0") if falling else ("0", "out")
    return filled("linear_bisect.sp", VDD_V=VDD_V, BRACKET_NA=BRACKET_NA,
                  MAX_DOUBLINGS=MAX_DOUBLINGS, BISECT_STEPS=BISECT_STEPS, R_OHM=f"{R_OHM:g}",
                  I0_NA=f"{i0_na:.6f}", IOFF_FROM=ioff_from, IOFF_TO=ioff_to)


def altered(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, f"{old!r} is not once in the deck"
    return text.replace(old, new)


def run_deck(folder: Path, text: str) -> tuple[int, str]:
    """(return code, log) of ngspice -b on text, next to a copy of bisect.ctl."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(PROBES / "bisect.ctl", folder / "bisect.ctl")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=RUN_TIMEOUT_S)
    return done.returncode, done.stdout + done.stderr


def run_ok(folder: Path, text: str) -> str:
    rc, log = run_deck(folder, text)
    assert rc == 0, log
    return log


def printed(log: str, name: str) -> float:
    """The one value that bisect.ctl printed for name."""
    values = re.findall(rf"^{name} = (\S+)$", log, re.M)
    assert len(values) == 1, f"{name}: {values} in\n{log}"
    return float(values[0])


def steps_na(log: str) -> list[float]:
    """Injection in nA of every evaluation."""
    values = re.findall(r"^step i_na = (\S+) resp =", log, re.M)
    assert len(values) == len(re.findall(r"^step ", log, re.M)), f"a step line unparsed in\n{log}"
    return [float(x) for x in values]


def assert_found(log: str, flip_na: float, bracket_na: float):
    resolution_na = printed(log, "resolution_na")
    assert resolution_na == pytest.approx(2 * bracket_na / 2 ** BISECT_STEPS, rel=1e-6)
    assert abs(read_flip(log) - flip_na) <= resolution_na / 2 + 1e-4, log


def test_case_deck_placeholders_all_filled():
    text = bench(37.3)
    assert "@" not in text
    assert "Rload out 0 1e+07\n" in text and "I0 0 out dc 52.700000n\n" in text
    with pytest.raises(KeyError, match="unfilled .'IOFF_TO'."):
        filled("linear_bisect.sp", VDD_V=1.8, BRACKET_NA=1, MAX_DOUBLINGS=1, BISECT_STEPS=1,
               R_OHM=1, I0_NA=1, IOFF_FROM="0")
    with pytest.raises(KeyError, match="unknown .'VDD'."):
        filled("linear_bisect.sp", VDD=1.8, VDD_V=1.8, BRACKET_NA=1, MAX_DOUBLINGS=1,
               BISECT_STEPS=1, R_OHM=1, I0_NA=1, IOFF_FROM="0", IOFF_TO="out")


# ---- bisect.ctl on the linear bench ------------------------------------------

@pytest.mark.parametrize("flip_na", [37.3, -37.3])
def test_inside_the_bracket(tmp_path, flip_na):
    log = run_ok(tmp_path, bench(flip_na))
    assert steps_na(log)[:3] == [-BRACKET_NA, BRACKET_NA, 0]
    assert_found(log, flip_na, BRACKET_NA)


@pytest.mark.parametrize("flip_na", [110.3, -110.3])
def test_just_outside_the_bracket_one_doubling(tmp_path, flip_na):
    log = run_ok(tmp_path, bench(flip_na))
    ends, middles = steps_na(log)[:4], steps_na(log)[4:]
    assert ends == [-BRACKET_NA, BRACKET_NA, -2 * BRACKET_NA, 2 * BRACKET_NA]
    assert len(middles) == BISECT_STEPS
    assert all(abs(i_na) < 2 * BRACKET_NA for i_na in middles)
    assert_found(log, flip_na, 2 * BRACKET_NA)


def test_just_inside_the_last_doubling(tmp_path):
    last_na = BRACKET_NA * 2 ** MAX_DOUBLINGS
    log = run_ok(tmp_path, bench(last_na - 9.7))
    assert_found(log, last_na - 9.7, last_na)


@pytest.mark.parametrize("flip_na", [410.3, -410.3])
def test_beyond_the_last_doubling(tmp_path, flip_na):
    log = run_ok(tmp_path, bench(flip_na))
    assert re.search(r"^bisect: no flip in the bracket$", log, re.M), log
    assert read_flip(log) is None
    ends = [BRACKET_NA * 2 ** d for d in range(MAX_DOUBLINGS + 1)]
    assert steps_na(log) == [x for end in ends for x in (-end, end)]


def test_rising_response_is_found(tmp_path):
    log = run_ok(tmp_path, bench(37.3))
    assert printed(log, "r_lo") == 0
    assert_found(log, 37.3, BRACKET_NA)


def test_falling_response_fails(tmp_path):
    """DR6: a response that falls with Ioff gives no offset."""
    log = run_ok(tmp_path, bench(37.3, falling=True))
    assert "bisect: the response falls with Ioff" in log
    assert read_flip(log) is None
    assert len(steps_na(log)) == 2


@pytest.mark.parametrize("flip_na, count", [(37.3, 2 + BISECT_STEPS),
                                            (110.3, 4 + BISECT_STEPS),
                                            (390.3, MAX_EVALUATIONS),
                                            (410.3, 2 * (MAX_DOUBLINGS + 1))])
def test_evaluations_are_bounded(tmp_path, flip_na, count):
    log = run_ok(tmp_path, bench(flip_na))
    assert len(steps_na(log)) == count <= MAX_EVALUATIONS


# ---- Inputs and runs that must be refused ------------------------------------

FAULTS = {
    "read_after_stop": (".param t_read=5n t_stop=10n", ".param t_read=20n t_stop=10n"),
    "readnode_absent": ("set readnode = out", "set readnode = nosuch"),
    "injector_absent": ("set injectors = ( ioff )", "set injectors = ( inosuch )"),
    "vdd_not_given": (".csparam vdd=vdd ", ".csparam "),
    "bisect_steps_not_given": (" bisect_steps=bisect_steps\n", "\n"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_missing_input_fails(tmp_path, fault):
    """ngspice goes on after each of these, so read_flip must refuse the log."""
    _, log = run_deck(tmp_path, altered(bench(37.3), *FAULTS[fault]))
    with pytest.raises((RuntimeError, ValueError)):
        read_flip(log)


def test_a_failed_evaluation_is_not_reused(tmp_path):
    # one tran stops early, when v(out) nears 1.0 V (Ioff near 47.3 nA)
    text = altered(bench(37.3), "Ioff 0 out dc 0\n",
                   "Ioff 0 out dc 0\nBnear near 0 V = (v(out) - 1.0) * (v(out) - 1.0)\n")
    text = altered(text, "set readnode = out\n", "stop when v(near) < 0.001\nset readnode = out\n")
    log = run_ok(tmp_path, text)
    assert "failed!" in log, log
    with pytest.raises(RuntimeError, match="failed"):
        read_flip(log)


# ---- read_flip on written logs -----------------------------------------------

STEP = "step i_na = 0 resp = 1\n"


def logged(flip):
    """The lines bisect.ctl prints for a flip at `flip` nA."""
    return f"flip_na = {flip}\noffset_na = {-float(flip)}\n"


@pytest.mark.parametrize("log", ["", STEP, STEP + "flip_na =\n", STEP + "  flip_na = 12\n",
                                 STEP + "resolution_na = 0.2\n", logged(12),
                                 "step i_na = 0 resp =\n" + logged(12),
                                 STEP + "step i_na = 1\n" + logged(12),
                                 STEP + "Error: no such vector\n" + logged(12),
                                 STEP + "flip_na = 12\n", STEP + "flip_na = 12\noffset_na = 12\n"])
def test_read_flip_refuses_no_line(log):
    with pytest.raises(RuntimeError):
        read_flip(log)


@pytest.mark.parametrize("value", ["abc", "1.2.3", "12nA", "nan", "inf"])
def test_read_flip_refuses_garbled(value):
    log = f"{STEP}flip_na = {value}\noffset_na = 0\nresolution_na = 1.953125e-01\n"
    with pytest.raises(ValueError):
        read_flip(log)


def test_read_flip_reads_values():
    assert read_flip(STEP + logged("3.720703e+01")) == pytest.approx(37.20703)
    assert read_flip(STEP + logged("-3.720703e+01")) == pytest.approx(-37.20703)
    assert read_flip(STEP + "bisect: no flip in the bracket\n") is None


# ---- delay_figures on written logs -------------------------------------------

def resolve_log(skip=None, failed=False):
    lines = [f"figure k_sigma = {k} {name} = 12.5" for k in (3, 0.3, 0.03, 0.003)
             for name in ("delay_ps", "dq_rel_mv") if (k, name) != skip]
    if failed:
        lines.insert(1, "meas tran delay_s failed!")
    return "\n".join(lines) + "\n"


def test_delay_figures_reads_a_whole_log():
    assert delay_figures(resolve_log())["0.03"] == {"delay_ps": 12.5, "dq_rel_mv": 12.5}


def test_delay_figures_refuses_a_missing_figure_or_a_failed_measure():
    with pytest.raises(RuntimeError):
        delay_figures(resolve_log(skip=(0.003, "delay_ps")))
    with pytest.raises(RuntimeError):
        delay_figures(resolve_log(failed=True))
    with pytest.raises(ValueError):
        delay_figures(resolve_log().replace("= 12.5", "= nan", 1))


# ---- DR20 case on staged folders ---------------------------------------------

# offsets (nA) written into the logs, by run folder
DR20_LOGGED = {
    "dr20_replica_tt_025C_1v80_mmoff": 0.3,
    "dr20_replica_ss_100C_1v60_mmoff": -0.9,
    "dr20_dummy_tt_025C_1v80_mmoff":   10.1,
    "dr20_dummy_ss_100C_1v60_mmoff":   -21.7,
    "dr20_swapped_tt_025C_1v80_mmoff": -0.3,
}


@pytest.fixture
def dr20_base(tmp_path, monkeypatch):
    """Run folder, with a netlist whose live stages are those of the dummy include."""
    netlist = tmp_path / "netlist" / "OBUF_X2.spice"
    netlist.parent.mkdir()
    dummy = (PROBES / "obuf_x2_dummy.sp").read_text()
    netlist.write_text(dummy.replace("OBUF_X2_DUMMY", "OBUF_X2"))
    monkeypatch.setattr(run_probes, "OBUF_NETLIST", netlist)
    monkeypatch.setattr(run_probes, "kit_lib", lambda: Path("/kit/sky130.lib.spice"))
    return tmp_path / "run"


def finish_runs(base: Path, logs: dict):
    """Make every DR20 folder hold a finished run, so that no ngspice starts."""
    for folder, deck, inc in run_probes.dr20_jobs(base):
        for name in [deck, *run_probes.SHARED]:
            shutil.copy(PROBES / name, folder / name)
        (folder / "run.inc").write_text(inc)
        (folder / "run.log").write_text(logs[folder.name])


def test_dr20_reads_the_figures(dr20_base):
    finish_runs(dr20_base, {name: STEP + logged(value) for name, value in DR20_LOGGED.items()})
    results = run_probes.dr20_case(dr20_base)
    assert results["tt_025C_1v80"]["shift_na"] == pytest.approx(9.8)
    assert results["tt_025C_1v80"]["shift_sigma_tt"] == pytest.approx(9.8 / 3676)
    assert results["ss_100C_1v60"]["shift_na"] == pytest.approx(-20.8)
    assert results["swap_difference_na"] == pytest.approx(-0.6)


@pytest.mark.parametrize("line, error", [("flip_na = 12nA\noffset_na = 0\n", ValueError),
                                         ("bisect: no flip in the bracket\n", RuntimeError)])
def test_dr20_refuses_a_garbled_or_unfound_offset(dr20_base, line, error):
    logs = {name: STEP + logged(v) for name, v in DR20_LOGGED.items()}
    logs["dr20_dummy_ss_100C_1v60_mmoff"] = STEP + line
    finish_runs(dr20_base, logs)
    with pytest.raises(error):
        run_probes.dr20_case(dr20_base)


def test_dr20_refuses_a_missing_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(run_probes, "OBUF_NETLIST", tmp_path / "absent" / "OBUF_X2.spice")
    with pytest.raises(SystemExit, match="no include file"):
        run_probes.dr20_jobs(tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_dr20_dummy_keeps_the_live_stages_of_the_netlist():
    netlist = ROOT / "build/netlist/OBUF_X2.spice"
    assert netlist.is_file(), "no build/netlist/OBUF_X2.spice, run make layout"
    dummy = (PROBES / "obuf_x2_dummy.sp").read_text()
    run_probes.check_live_stages(netlist.read_text(), dummy)

    with pytest.raises(RuntimeError, match="XMN2"):
        run_probes.check_live_stages(netlist.read_text(), altered(dummy, "W=0.435", "W=0.5"))
    without_xmp1 = "\n".join(line for line in netlist.read_text().splitlines()
                             if not line.startswith("XMP1 "))
    with pytest.raises(RuntimeError, match="XMP1"):
        run_probes.check_live_stages(without_xmp1, dummy)


def test_stage_include_drops_the_log_of_a_changed_include(tmp_path):
    source, folder = tmp_path / "OBUF_X2.spice", tmp_path / "run"
    folder.mkdir()
    source.write_text("new\n")
    (folder / "OBUF_X2.spice").write_text("old\n")
    (folder / "run.log").write_text(STEP)

    run_probes.stage_include(folder, source)
    assert (folder / "OBUF_X2.spice").read_text() == "new\n"
    assert not (folder / "run.log").exists()

    (folder / "run.log").write_text(STEP)
    run_probes.stage_include(folder, source)
    assert (folder / "run.log").is_file()


@pytest.mark.parametrize("deck, pins", [("dr20_replica.sp", "q qb"), ("dr20_swapped.sp", "qb q"),
                                        ("dr20_dummy.sp", "q qb")])
def test_dr20_decks_put_q_on_the_right_input(deck, pins):
    lines = re.findall(r"^XOBUF (\w+ \w+) y vpwr 0 ", (PROBES / deck).read_text(), re.M)
    assert lines == [pins]
