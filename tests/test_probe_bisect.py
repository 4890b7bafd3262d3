"""bisect.ctl and offset_na() of the review-case probes, on a bench with a known flip.

The bench needs no kit models: Rload from out to ground carries I0 and the
injection Ioff, so v(out) = r_ohm x (I0 + Ioff) crosses vdd/2 at Ioff = flip_na
(or r_ohm x (I0 - Ioff) for a response that falls with Ioff). It sets its
inputs the way benches/probes/cc_offset.sp does and includes the very
bisect.ctl, copied into its run folder. One ngspice process per folder, one
thread each. Nothing here skips: a missing ngspice fails.
"""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PROBES = ROOT / "benches/probes"
VDD_V = 1.8
R_OHM = 10e6  # 10 mV per nA at out
BRACKET_NA = 100
MAX_DOUBLINGS = 2
BISECT_STEPS = 10
MAX_EVALUATIONS = 2 * (MAX_DOUBLINGS + 1) + BISECT_STEPS
RUN_TIMEOUT_S = 60  # a guard against a hung process, not a loop bound

# Cases that fail on the present code: each asserts what is seen now, so CI stays green, and
# names itself here as (test id, what is wrong). None at present: the misses first found here
# (a falling response, failed measures, missing inputs, a reused response, nan) were mended in
# bisect.ctl and run_probes.offset_na, and their tests now require the failure.
KNOWN_MISSES = []


def load_run_probes():
    spec = importlib.util.spec_from_file_location("run_probes", PROBES / "run_probes.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


offset_na = load_run_probes().offset_na


def bench(flip_na: float, falling: bool = False) -> str:
    """The deck text: the read-out flips at Ioff = flip_na."""
    half_vdd_na = VDD_V / 2 / R_OHM * 1e9
    i0_na = half_vdd_na + flip_na if falling else half_vdd_na - flip_na
    ioff_nodes = "out 0" if falling else "0 out"
    return f"""\
* linear bench: v(out) = {R_OHM:g} ohm x (I0 {'-' if falling else '+'} Ioff), flips at Ioff = {flip_na} nA
.param vdd={VDD_V}
.param t_read=5n t_stop=10n
.param bracket_na={BRACKET_NA} max_doublings={MAX_DOUBLINGS} bisect_steps={BISECT_STEPS}
.csparam vdd=vdd t_read=t_read t_stop=t_stop bracket_na=bracket_na
.csparam max_doublings=max_doublings bisect_steps=bisect_steps
.param t_step=1n t_max=1n
.csparam t_step=t_step t_max=t_max

Rload out 0 {R_OHM:g}
I0 0 out dc {i0_na:.6f}n
Ioff {ioff_nodes} dc 0

.control
set readnode = out
set injectors = ( ioff )
.endc
.include bisect.ctl
.end
"""


def altered(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, f"{old!r} is not once in the deck"
    return text.replace(old, new)


def run_deck(folder: Path, text: str) -> tuple[int, str]:
    """ngspice -b on text in its own folder with bisect.ctl; (return code, log)."""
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
    """The one value bisect.ctl printed for name."""
    values = re.findall(rf"^{name} = (\S+)$", log, re.M)
    assert len(values) == 1, f"{name}: {values} in\n{log}"
    return float(values[0])


def steps_na(log: str) -> list[float]:
    """The injection of every evaluation, from its `step i_na = ...` line."""
    values = re.findall(r"^step i_na = (\S+) resp =", log, re.M)
    assert len(values) == len(re.findall(r"^step ", log, re.M)), f"a step line unparsed in\n{log}"
    return [float(x) for x in values]


def assert_found(log: str, flip_na: float, bracket_na: float):
    resolution_na = printed(log, "resolution_na")
    assert resolution_na == pytest.approx(2 * bracket_na / 2 ** BISECT_STEPS, rel=1e-6)
    assert abs(offset_na(log) - flip_na) <= resolution_na / 2 + 1e-4, log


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
    assert re.search(r"^offset_na = none$", log, re.M), log
    assert offset_na(log) is None
    ends = [BRACKET_NA * 2 ** d for d in range(MAX_DOUBLINGS + 1)]
    assert steps_na(log) == [x for end in ends for x in (-end, end)]


def test_rising_response_is_found(tmp_path):
    log = run_ok(tmp_path, bench(37.3))
    assert printed(log, "r_lo") == 0
    assert_found(log, 37.3, BRACKET_NA)


def test_falling_response_fails(tmp_path):
    """DR6: a response that does not rise with Ioff gives no offset, and the driver refuses it."""
    log = run_ok(tmp_path, bench(37.3, falling=True))
    assert "bisect: the response falls with Ioff" in log
    assert offset_na(log) is None
    assert len(steps_na(log)) == 2


@pytest.mark.parametrize("flip_na, count", [(37.3, 2 + BISECT_STEPS),
                                            (110.3, 4 + BISECT_STEPS),
                                            (390.3, MAX_EVALUATIONS),
                                            (410.3, 2 * (MAX_DOUBLINGS + 1))])
def test_evaluations_are_bounded(tmp_path, flip_na, count):
    log = run_ok(tmp_path, bench(flip_na))
    assert len(steps_na(log)) == count <= MAX_EVALUATIONS


FAULTS = {
    "read_after_stop": (".param t_read=5n t_stop=10n", ".param t_read=20n t_stop=10n"),
    "readnode_absent": ("set readnode = out", "set readnode = nosuch"),
    "injector_absent": ("set injectors = ( ioff )", "set injectors = ( inosuch )"),
    "vdd_not_given": (".csparam vdd=vdd ", ".csparam "),
    "bisect_steps_not_given": (" bisect_steps=bisect_steps\n", "\n"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_missing_input_fails(tmp_path, fault):
    """ngspice goes on after each of these; offset_na() must refuse the log."""
    _, log = run_deck(tmp_path, altered(bench(37.3), *FAULTS[fault]))
    with pytest.raises((RuntimeError, ValueError)):
        offset_na(log)


def test_a_failed_evaluation_is_not_reused(tmp_path):
    """One tran ends early (stop when v(out) is near 1.0 V, i.e. Ioff near 47.3 nA)."""
    text = altered(bench(37.3), "Ioff 0 out dc 0\n",
                   "Ioff 0 out dc 0\nBnear near 0 V = (v(out) - 1.0) * (v(out) - 1.0)\n")
    text = altered(text, "set readnode = out\n", "stop when v(near) < 0.001\nset readnode = out\n")
    log = run_ok(tmp_path, text)
    assert "failed!" in log, log
    with pytest.raises(RuntimeError, match="failed"):
        offset_na(log)


STEP = "step i_na = 0 resp = 1\n"


@pytest.mark.parametrize("log", ["", STEP, STEP + "offset_na =\n", STEP + "  offset_na = 12\n",
                                 STEP + "resolution_na = 0.2\n", "offset_na = 12\n",
                                 "step i_na = 0 resp =\noffset_na = 12\n",
                                 STEP + "step i_na = 1\noffset_na = 12\n",
                                 STEP + "Error: no such vector\noffset_na = 12\n"])
def test_offset_na_refuses_no_line(log):
    with pytest.raises(RuntimeError):
        offset_na(log)


@pytest.mark.parametrize("value", ["abc", "1.2.3", "12nA", "nan", "inf"])
def test_offset_na_refuses_garbled(value):
    log = f"{STEP}offset_na = {value}\nresolution_na = 1.953125e-01\n"
    with pytest.raises(ValueError):
        offset_na(log)


def test_offset_na_reads_values():
    assert offset_na(STEP + "offset_na = 3.720703e+01\n") == pytest.approx(37.20703)
    assert offset_na(STEP + "offset_na = -3.720703e+01\n") == pytest.approx(-37.20703)
    assert offset_na(STEP + "offset_na = none\n") is None


delay_figures = load_run_probes().delay_figures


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
