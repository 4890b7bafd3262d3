# ==============================================================================
# test_offset_bench.py
# The offset bench and its certified secant search
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.cases import CASES, filled
from tests.runner import run

ROOT          = Path(__file__).resolve().parents[1]
DECK          = ROOT / "benches/offset_pufcc.sp"
SEARCH        = ROOT / "benches/flip_search.ctl"
NETLIST       = ROOT / "build/netlist/TILE_PUFCC.spice"
SEED          = 7
USUAL_RUNS    = 8
RUN_TIMEOUT_S = 300

# a die like the tile at tt_025C_1v80: 72 ps regeneration, 0.08 V at 400 ps for 100 nA
DIE = {"VDD_V": 1.8, "T_FREE": "5p", "BRACKET_NA": 10000, "MAX_DOUBLINGS": 2, "MAX_PROBES": 4,
       "MAX_WALKS": 6, "HALF_WIDTH_NA": 5, "HANG_V": 0, "GAIN_V_NA": 3.1e-6, "TAU": "72p",
       "SENSE": 1, "INJECTOR": "vioff", "T_EARLY0": "t_rel + 200p", "T_EARLY1": "t_rel + 250p",
       "T_LATE0": "t_rel + 300p", "T_LATE1": "t_rel + 400p", "T_PROBE": "t_rel + 500p",
       "T_READ": "t_rel + 1.5n"}


# ---- Search log --------------------------------------------------------------

RESULT = ("flip_na", "offset_na", "abs_offset_na", "resolution_na", "runs")
RUN_LINE = re.compile(r"^(end|probe|read) i_na = (\S+) ", re.M)


def number(text: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text}")
    return value


def search(log: str) -> dict | None:
    """The search's figures and runs, or None where it printed no offset; a garbled log raises."""
    for line in log.splitlines():
        if "rror" in line or line.rstrip().endswith("failed!"):
            raise RuntimeError(f"the run failed: {line.strip()}")
    runs = [(kind, number(i_na)) for kind, i_na in RUN_LINE.findall(log)]
    if len(runs) != len(re.findall(r"^(?:end|probe|read) ", log, re.M)):
        raise RuntimeError("a run line is unparsed")

    refused = re.search(r"^search: no offset$", log, re.M)
    figures = {}
    for name in RESULT:
        found = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if len(found) > 1:
            raise RuntimeError(f"{name} is printed {len(found)} times")
        if found:
            figures[name] = number(found[0])
    if refused:
        if set(figures) & {"flip_na", "offset_na", "resolution_na"}:
            raise RuntimeError("an offset beside 'search: no offset'")
        return None
    if set(figures) != set(RESULT):
        raise RuntimeError(f"no offset and no refusal: {sorted(set(RESULT) - set(figures))} missing")
    if figures["offset_na"] != pytest.approx(-figures["flip_na"], rel=1e-4, abs=1e-6) or \
       figures["abs_offset_na"] != pytest.approx(abs(figures["offset_na"]), rel=1e-4, abs=1e-6):
        raise RuntimeError(f"flip, offset and its magnitude disagree: {figures}")
    if figures["runs"] != len(runs):
        raise RuntimeError(f"runs = {figures['runs']:g} against {len(runs)} run lines")
    return dict(figures, log=runs)


def run_search(folder: Path, text: str, search_text: str | None = None) -> str:
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SEARCH.name).write_text(SEARCH.read_text() if search_text is None else search_text)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=RUN_TIMEOUT_S)
    log = done.stdout + done.stderr
    if done.returncode != 0:
        log += f"\nError: ngspice exited {done.returncode}\n"
    return log


def die(flip_na: float, **changes) -> str:
    return filled("synthetic_die.sp", **{**DIE, "ZERO_NA": flip_na, "FLIP_NA": flip_na, **changes})


def found(tmp_path: Path, flip_na: float, **changes) -> dict:
    result = search(run_search(tmp_path, die(flip_na, **changes)))
    assert result is not None
    assert abs(result["flip_na"] - flip_na) <= result["resolution_na"] / 2 + 1e-6, result
    return result


def deck_param(name: str) -> str:
    found = re.findall(rf"^\.param {name}\s*=\s*(\S+)\s*$", DECK.read_text(), re.M)
    assert len(found) == 1, f"{name}: {found} in {DECK}"
    return found[0]


def run_bound() -> int:
    return 2 * (DIE["MAX_DOUBLINGS"] + 1) + DIE["MAX_PROBES"] + 2 + 2 * DIE["MAX_WALKS"] + 1


# ---- Bracket -----------------------------------------------------------------

@pytest.mark.parametrize("flip_na", [37.3, -37.3, 2718.3, -6543.2])
def test_inside_the_bracket(tmp_path, flip_na):
    result = found(tmp_path, flip_na)
    ends = [i_na for kind, i_na in result["log"] if kind == "end"]
    assert ends == [-10000, 10000]
    assert [kind for kind, _ in result["log"]][-2:] == ["read", "read"]
    assert result["runs"] <= USUAL_RUNS


def test_a_die_favouring_1_has_a_positive_offset(tmp_path):
    # a die that flips at -37.3 nA reads 1 with no injection
    assert found(tmp_path, -37.3)["offset_na"] == pytest.approx(37.3, abs=5)


def test_a_die_favouring_0_has_a_negative_offset(tmp_path):
    assert found(tmp_path, 37.3)["offset_na"] == pytest.approx(-37.3, abs=5)


@pytest.mark.parametrize("flip_na", [12345.6, -12345.6])
def test_a_flip_beyond_the_first_bracket_after_one_doubling(tmp_path, flip_na):
    result = found(tmp_path, flip_na)
    ends = [i_na for kind, i_na in result["log"] if kind == "end"]
    assert ends == [-10000, 10000, -20000, 20000]


def test_just_inside_the_last_doubling(tmp_path):
    result = found(tmp_path, 39990.3)
    assert [i_na for kind, i_na in result["log"] if kind == "end"][-2:] == [-40000, 40000]


@pytest.mark.parametrize("flip_na", [40010.3, -40010.3])
def test_beyond_the_last_doubling_no_offset(tmp_path, flip_na):
    log = run_search(tmp_path, die(flip_na))
    assert re.search(r"^search: no flip in the bracket$", log, re.M), log
    result_runs = [i_na for _, i_na in RUN_LINE.findall(log)]
    assert [number(x) for x in result_runs] == [-10000, 10000, -20000, 20000, -40000, 40000]
    assert search(log) is None


def test_a_falling_response_fails(tmp_path):
    """DR6: a read-out that falls with Ioff gives no offset."""
    log = run_search(tmp_path, die(37.3, SENSE=-1, GAIN_V_NA=-3.1e-6))
    assert "search: the response falls with Ioff" in log
    assert search(log) is None


# ---- Dies that the growth alone would misplace -------------------------------

def test_a_hanging_split_die(tmp_path):
    """The split hangs at 100 mV, so its zero at the late read lies far off the flip."""
    hang_v = 0.1
    result = found(tmp_path, 37.3, HANG_V=hang_v)
    gain_at_late_v = DIE["GAIN_V_NA"] * (math.exp(400 / 72) - 1)
    zero_of_split_na = 37.3 - hang_v / gain_at_late_v
    assert abs(zero_of_split_na - 37.3) > 10 * result["resolution_na"], zero_of_split_na
    assert result["runs"] <= USUAL_RUNS


@pytest.mark.parametrize("shift_na", [30.0, -30.0])
def test_a_read_flip_off_the_growth_zero_is_walked_to(tmp_path, shift_na):
    """The certifying pair reads alike, so the search walks away from its estimate and halves."""
    result = found(tmp_path, 500.0 + shift_na, ZERO_NA=500.0)
    reads = [kind for kind, _ in result["log"]].count("read")
    assert reads > 2
    assert result["resolution_na"] == pytest.approx(10.0)


# ---- Resolution, counts and refusals ------------------------------------------

@pytest.mark.parametrize("flip_na, zero_na", [(37.3, 37.3), (530.0, 500.0)], ids=["pair", "walked"])
@pytest.mark.parametrize("half_width", [deck_param("half_width_na"), "10.05"])
def test_the_resolution_is_twice_the_half_width(tmp_path, half_width, flip_na, zero_na):
    result = found(tmp_path, flip_na, HALF_WIDTH_NA=half_width, ZERO_NA=zero_na)
    assert result["resolution_na"] == pytest.approx(2 * float(half_width))


def test_the_runs_of_a_die_are_bounded(tmp_path):
    bound = run_bound()
    for k, flip_na in enumerate([3.1, -901.7, 4444.4, -9876.5]):
        result = found(tmp_path / str(k), flip_na)
        assert result["runs"] <= USUAL_RUNS < bound
    walked = found(tmp_path / "walk", 900.0, ZERO_NA=700.0)
    assert USUAL_RUNS < walked["runs"] <= bound


MISSING = {
    "read_before_probes": ("let t_read = t_rel + 1.5n", "let t_read = t_rel + 0.4n"),
    "readnode_absent":    ("set readnode = y", "set readnode = nosuch"),
    "splitnode_absent":   ("set splitnode = split", "set splitnode = nosuch"),
    "vdd_not_given":      (".csparam vdd=vdd ", ".csparam "),
}


def refused(log: str) -> bool:
    """No offset, or a log that the reader refuses."""
    try:
        return search(log) is None
    except (RuntimeError, ValueError):
        return True


@pytest.mark.parametrize("case", MISSING)
def test_a_missing_or_garbled_input_fails(tmp_path, case):
    old, new = MISSING[case]
    text = die(37.3)
    assert text.count(old) == 1
    assert refused(run_search(tmp_path, text.replace(old, new)))


def test_an_injector_that_is_absent_fails(tmp_path):
    assert refused(run_search(tmp_path, die(37.3, INJECTOR="inosuch")))


def test_steps_past_t_max_after_release_fail(tmp_path):
    log = run_search(tmp_path, die(37.3, T_FREE="50p"))
    assert re.search(r"^search: a step after release of \S+ s exceeds t_max$", log, re.M), log
    assert search(log) is None


# ---- Walk and run bound ----------------------------------------------------------

# The die of growth zero 500 nA is estimated at 499.961 nA. With a half width of 5 nA and 6 walks,
# the walk's farthest read lies 5 x (2^8 - 1) nA from the estimate.
WALKED        = {"ZERO_NA": 500.0}
ESTIMATE_NA   = 499.961
WALK_REACH_NA = 1275

# The longest path that still finds a flip: two doublings, every probe, the pair, every walk and
# the halving back to the width. The split hangs at 0.5 V, so no late growth is usable, the probes
# run to their count and the estimate is the middle of the last probe bracket, 27500 nA.
LONGEST         = {"ZERO_NA": 30000, "HANG_V": 0.5}
LONGEST_FLIP_NA = 27500 + WALK_REACH_NA - 0.5


def run_lines(log: str) -> list[tuple[str, float]]:
    return [(kind, number(i_na)) for kind, i_na in RUN_LINE.findall(log)]


def no_offset(log: str) -> bool:
    """The search's refusal, with no figure of the die."""
    figures = re.search(r"^(flip_na|offset_na|abs_offset_na|resolution_na) =", log, re.M)
    return re.search(r"^search: no offset$", log, re.M) is not None and figures is None


def test_the_die_searches_with_the_bench_counts():
    for name in ("BRACKET_NA", "MAX_DOUBLINGS", "MAX_PROBES", "MAX_WALKS", "HALF_WIDTH_NA"):
        assert float(deck_param(name.lower())) == DIE[name], name


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("beyond_na", [-0.5, 0.5], ids=["inside", "past"])
def test_a_flip_just_inside_and_past_the_walk(tmp_path, side, beyond_na):
    flip_na = ESTIMATE_NA + side * (WALK_REACH_NA + beyond_na)
    log = run_search(tmp_path, die(flip_na, **WALKED))
    reads = [i_na for kind, i_na in run_lines(log) if kind == "read"]
    reach_na = ESTIMATE_NA + side * WALK_REACH_NA
    assert reads[0] == pytest.approx(ESTIMATE_NA - 5, abs=0.01), reads
    assert [i_na for i_na in reads if abs(i_na - reach_na) < 0.01], reads

    if beyond_na < 0:
        result = search(log)
        assert result is not None, log
        assert abs(result["flip_na"] - flip_na) <= result["resolution_na"] / 2, result
    else:
        assert re.search(r"^search: no flip near the estimate$", log, re.M), log
        assert no_offset(log) and search(log) is None
        assert reads[-1] == pytest.approx(reach_na, abs=0.01)


def test_the_longest_path_takes_the_whole_run_bound(tmp_path):
    result = found(tmp_path, LONGEST_FLIP_NA, **LONGEST)
    walks = DIE["MAX_WALKS"]
    path = (["end"] * 2 * (DIE["MAX_DOUBLINGS"] + 1) + ["probe"] * DIE["MAX_PROBES"] +
            ["read"] * (2 + walks + 1 + walks))
    assert [kind for kind, _ in result["log"]] == path
    assert len(path) == run_bound()


def test_one_run_short_of_the_longest_path_gives_no_offset(tmp_path):
    text = SEARCH.read_text()
    bound = re.findall(r"^let run_bound = .*$", text, re.M)
    assert len(bound) == 1
    short = text.replace(bound[0], bound[0] + " - 1")
    log = run_search(tmp_path, die(LONGEST_FLIP_NA, **LONGEST), search_text=short)
    assert len(run_lines(log)) == run_bound() - 1
    assert no_offset(log) and search(log) is None


# ---- Order of the times --------------------------------------------------------

# each condition broken alone (equal where it is strict, 1 ps short where not), then just met
ORDER = {
    "early0_after_release": ("T_EARLY0", "t_rel",         "t_rel + 1p"),
    "early1_after_early0":  ("T_EARLY1", "t_early0",      "t_early0 + 1p"),
    "late0_from_early1":    ("T_LATE0",  "t_early1 - 1p", "t_early1"),
    "late1_after_late0":    ("T_LATE1",  "t_late0",       "t_late0 + 1p"),
    "probe_from_late1":     ("T_PROBE",  "t_late1 - 1p",  "t_late1"),
    "read_after_probe":     ("T_READ",   "t_probe",       "t_probe + 1p"),
}


@pytest.mark.parametrize("case", ORDER)
def test_times_out_of_order_give_no_offset(tmp_path, case):
    name, broken, _ = ORDER[case]
    log = run_search(tmp_path, die(37.3, **{name: broken}))
    assert re.search(r"^search: the growth, probe and read times are not in order$", log, re.M), log
    assert run_lines(log) == [] and no_offset(log)


@pytest.mark.parametrize("case", ORDER)
def test_times_just_in_order_are_searched(tmp_path, case):
    name, _, met = ORDER[case]
    found(tmp_path, 37.3, **{name: met})


# ---- The log reader ------------------------------------------------------------

GOOD = ("end i_na = -10000 response = 0 resolved = 1\nend i_na = 10000 response = 1 resolved = 1\n"
        "read i_na = 32.3 response = 0 v_read = 0\nread i_na = 42.3 response = 1 v_read = 1.8\n"
        "flip_na = 37.3\noffset_na = -37.3\nabs_offset_na = 37.3\nresolution_na = 10\nruns = 4\n")


def test_the_reader_reads_a_whole_log():
    assert search(GOOD)["flip_na"] == pytest.approx(37.3)


@pytest.mark.parametrize("old, new", [("flip_na = 37.3", "flip_na = 37.3nA"),
                                      ("flip_na = 37.3", "flip_na = nan"),
                                      ("runs = 4", "runs = 5"),
                                      ("offset_na = -37.3", "offset_na = 37.3"),
                                      ("resolution_na = 10\n", ""),
                                      ("read i_na = 32.3", "read i_na = 3x"),
                                      ("runs = 4\n", "runs = 4\nflip_na = 37.3\n"),
                                      ("runs = 4\n", "runs = 4\nError: no such vector\n"),
                                      ("runs = 4\n", "runs = 4\nsearch: no offset\n")])
def test_the_reader_refuses_a_garbled_log(old, new):
    with pytest.raises((RuntimeError, ValueError)):
        search(GOOD.replace(old, new))


# ---- The bench's read time against each corner's Liberty ------------------------

def liberty_window_ns(corner: str) -> float:
    text = (ROOT / f"lib/toss__{corner}.lib").read_text()
    header = " ".join(line.strip(" */") for line in text[:text.index("*/")].splitlines())
    found = re.findall(r"Minimum evaluation window\b.*?(\d+\.\d+) ns", header)
    assert len(found) == 1, f"lib/toss__{corner}.lib states no minimum evaluation window"
    return float(found[0])


@pytest.mark.parametrize("corner, param", [("tt_025C_1v80", "window_tt"), ("ss_100C_1v60", "window_ss")])
def test_the_read_comes_at_or_past_the_window(corner, param):
    text = deck_param(param)
    assert text.endswith("n")
    read_ns, window_ns = float(text[:-1]), liberty_window_ns(corner)
    assert window_ns <= read_ns < window_ns + 0.02, (read_ns, window_ns)


# ---- Corner of the bench ------------------------------------------------------------

def stub_bench(temp_c: float, vdd_v: float, search_text: str) -> str:
    """offset_pufcc.sp on a resistive TILE_PUFCC without models, its search replaced."""
    body = DECK.read_text().split("\n", 1)[1]
    include = ".include $ROOT/benches/flip_search.ctl\n"
    assert body.count(include) == 1
    return filled("stub_tile.sp", TEMP_C=temp_c, VDD_V=vdd_v) + body.replace(include, search_text)


@pytest.mark.parametrize("temp_c, vdd_v, param", [(25, 1.8, "window_tt"), (100, 1.6, "window_ss")])
def test_the_bench_reads_at_the_window_of_its_corner(tmp_path, temp_c, vdd_v, param):
    log = run_search(tmp_path, stub_bench(temp_c, vdd_v, ".control\nprint t_window\nquit 0\n.endc\n"))
    printed = re.findall(r"^t_window = (\S+)$", log, re.M)
    assert len(printed) == 1 and "rror" not in log, log
    window = deck_param(param)
    assert window.endswith("n")
    assert number(printed[0]) == pytest.approx(float(window[:-1]) * 1e-9, rel=1e-6)


@pytest.mark.parametrize("temp_c, vdd_v", [(27, 1.8), (100, 1.8)])
def test_a_corner_without_a_window_stops_the_bench(tmp_path, temp_c, vdd_v):
    log = run_search(tmp_path, stub_bench(temp_c, vdd_v, ".include flip_search.ctl\n"))
    assert re.search(rf"^offset bench: no evaluation window at {temp_c} C and {vdd_v} V$", log, re.M), log
    assert "ngspice exited 1" in log
    assert "search:" not in log and run_lines(log) == []
    assert not re.search(rf"^({'|'.join(RESULT)}) =", log, re.M)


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
    """DR9: the first end and the certifying pair, read again after the search, read as before."""
    shutil.copy(CASES / "dr9_reprobe.ctl", tmp_path / "dr9_reprobe.ctl")
    (tmp_path / "deck.sp").write_text(dr9_deck())
    done = run(["ngspice", "-b", "deck.sp"], tmp_path, RUN_TIMEOUT_S)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    result = search(log.split("again i_na")[0])
    assert result is not None, log

    ends = re.findall(r"^end i_na = (\S+) response = (\S+) ", log, re.M)
    reads = {round(number(i_na), 3): number(v_read) for i_na, _, v_read in
             re.findall(r"^read i_na = (\S+) response = (\S+) v_read = (\S+)$", log, re.M)}
    again = re.findall(r"^again i_na = (\S+) v_read = (\S+)$", log, re.M)
    assert len(again) == 3, log
    half = 1.8 / 2

    # the first end, read again at the window, gives its resolved response
    assert number(again[0][0]) == number(ends[0][0])
    assert (number(again[0][1]) > half) == bool(int(number(ends[0][1])))

    # the certifying pair, to the printed digits
    pair = [(round(number(i_na), 3), number(v_read)) for i_na, v_read in again[1:]]
    assert pair[1][0] - pair[0][0] == pytest.approx(result["resolution_na"], abs=1e-3)
    for i_na, v_read in pair:
        assert i_na in reads, (i_na, sorted(reads))
        assert v_read == pytest.approx(reads[i_na], rel=1e-4, abs=1e-6)
    assert pair[0][1] < half < pair[1][1]
