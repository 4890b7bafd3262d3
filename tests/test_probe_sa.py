# ==============================================================================
# test_probe_sa.py
# PUFSA tile probe, its log readers and sigma figures
# ==============================================================================

import math
import re
import shutil
import statistics
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from tests.cases import filled
from tests.runner import load_script, run

ROOT          = Path(__file__).resolve().parents[1]
PROBES        = ROOT / "benches/probes"
SAMPLES       = 30
READ_PS       = 3000
RUN_TIMEOUT_S = 120

# tests that assert a known wrong result, as (test id, what is wrong)
KNOWN_MISSES = []


run_probes = load_script(PROBES / "run_probes.py")


# ---- sa_cell.sp against the TILE_PUFSA schematic -----------------------------

def tile_netlist() -> str:
    """The xschem netlist of TILE_PUFSA, made by the Makefile's netlist rule."""
    target = "build/netlist/TILE_PUFSA.spice"
    done = run(["make", "--no-print-directory", target], ROOT, RUN_TIMEOUT_S)
    assert done.returncode == 0, done.stdout + done.stderr
    return (ROOT / target).read_text()


def node(name: str) -> str:
    return "0" if name.upper() == "VGND" else name.lower()


def tile_fingers(netlist: str) -> Counter:
    """(terminals, model, w, l) of every finger of TILE_PUFSA, one entry per finger."""
    fingers = Counter()
    for line in run_probes.subckt_devices(netlist, "TILE_PUFSA").values():
        words = line.split()
        values = dict(w.lower().split("=") for w in words[5:])
        key = (tuple(node(n) for n in words[:4]), words[4], float(values["w"]), float(values["l"]))
        fingers[key] += int(values.get("m", 1)) * int(values.get("nf", 1))
    return fingers


def probe_fingers(text: str) -> Counter:
    fingers = Counter()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("XM"):
            continue
        values = dict(w.lower().split("=") for w in words[6:])
        assert set(values) == {"w", "l"}, line
        key = (tuple(node(n) for n in words[1:5]), words[5], float(values["w"]), float(values["l"]))
        fingers[key] += 1
    return fingers


def test_sa_cell_has_every_finger_of_the_tile():
    tile = tile_fingers(tile_netlist())
    assert sum(tile.values()) == 46
    assert probe_fingers((PROBES / "sa_cell.sp").read_text()) == tile


@pytest.mark.parametrize("old, new", [
    ("XMNA4 q qb tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n", ""),
    ("XMP2C y n1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.665 l=0.15", "XMP2C y n1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.64 l=0.15"),
    ("XMDNB2 tail q tail 0", "XMDNB2 tail qb tail 0"),
])
def test_a_changed_finger_of_sa_cell_is_seen(old, new):
    text = (PROBES / "sa_cell.sp").read_text()
    assert text.count(old) == 1
    assert probe_fingers(text.replace(old, new)) != tile_fingers(tile_netlist())


# ---- Injection only from CLK rising ------------------------------------------

def run_gap(folder: Path, cell: str, ioff_a: float) -> dict:
    """figure lines of sa_gap.sp at tt, mismatch off, on the given text of sa_cell.sp."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sa_cell.sp").write_text(cell)
    (folder / "run.inc").write_text(run_probes.run_inc("tt_025C_1v80", False, 1, ""))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(filled("sa_gap.sp", IOFF_A=f"{ioff_a:g}"))
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=RUN_TIMEOUT_S)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    run_probes.refuse_failures(log)
    return {k: float(v) for k, v in re.findall(r"^figure (\w+) = (\S+)$", log, re.M)}


def test_the_gap_integrates_no_injection(tmp_path):
    """DR21: 1 uA leaves q and qb together through the gap and then sets the outcome."""
    cell = (PROBES / "sa_cell.sp").read_text()
    plus = run_gap(tmp_path / "plus", cell, 1e-6)
    minus = run_gap(tmp_path / "minus", cell, -1e-6)
    assert abs(plus["dq_gap_mv"]) < 1 and abs(minus["dq_gap_mv"]) < 1
    assert plus["y_late"] > 1.7 and minus["y_late"] < 0.1


def test_an_ungated_injection_is_seen_in_the_gap(tmp_path):
    cell = (PROBES / "sa_cell.sp").read_text()
    old = "Binj qb q I = v(ioff) * v(gate)\n"
    assert cell.count(old) == 1
    ungated = run_gap(tmp_path, cell.replace(old, "Binj qb q I = v(ioff)\n"), 1e-6)
    assert ungated["dq_gap_mv"] > 100


# ---- resolve_figures on written logs -----------------------------------------

def sa_log(flip=0.3, read=READ_PS, ends=(1090.6, 727.1), extra=""):
    """The lines sa_offset.sp prints for one die."""
    lines = ["step i_na = -20000 resp = 0", "step i_na = 20000 resp = 1",
             f"flip_na = {flip}", f"offset_na = {-flip}", f"read_ps = {read}"]
    lines += [f"resolve i_na = {i} resolve_ps = {ps}" for i, ps in zip((0, 0.61), ends)]
    return "\n".join(lines) + "\n" + extra


@pytest.mark.parametrize("ends", [(1090.6, 727.1), (727.1, 1090.6)])
def test_resolve_figures_takes_the_slower_end_in_either_order(ends):
    assert run_probes.resolve_figures(sa_log(ends=ends)) == {"read_ps": READ_PS,
                                                              "slowest_resolve_ps": 1090.6}


def test_resolve_just_before_the_read_passes():
    figures = run_probes.resolve_figures(sa_log(ends=(700, READ_PS - 0.001)))
    assert figures["slowest_resolve_ps"] == pytest.approx(READ_PS - 0.001)


@pytest.mark.parametrize("ends", [(700, READ_PS), (READ_PS + 0.001, 700), (700, READ_PS + 0.001)])
def test_resolve_at_or_past_the_read_fails(ends):
    with pytest.raises(RuntimeError, match="not before the read"):
        run_probes.resolve_figures(sa_log(ends=ends))


@pytest.mark.parametrize("log", [
    sa_log().replace("read_ps = 3000\n", ""),
    sa_log().replace("resolve i_na = 0.61 resolve_ps = 727.1\n", ""),
    sa_log(extra="resolve i_na = 1.2 resolve_ps = 700\n"),
    sa_log(extra="read_ps = 3000\n"),
    sa_log().replace("resolve_ps = 727.1", "resolve_ps ="),
    sa_log(extra="meas tran t_resolve failed!\n"),
    sa_log(ends=(-5, 727.1)),
    "",
])
def test_resolve_figures_refuses_a_missing_or_failed_line(log):
    with pytest.raises(RuntimeError):
        run_probes.resolve_figures(log)


@pytest.mark.parametrize("value", ["abc", "727ps", "nan", "inf"])
def test_resolve_figures_refuses_garbled(value):
    with pytest.raises(ValueError):
        run_probes.resolve_figures(sa_log().replace("727.1", value))


# ---- Sigma interval ----------------------------------------------------------

@pytest.mark.parametrize("p", [0.025, 0.5, 0.975])
def test_chi2_quantile_of_two_degrees_is_exponential(p):
    assert run_probes.chi2_quantile(p, 2) == pytest.approx(-2 * math.log(1 - p), rel=1e-9)


@pytest.mark.parametrize("p, dof, x", [(0.025, 29, 16.047), (0.975, 29, 45.722),
                                       (0.025, 19, 8.907), (0.975, 19, 32.852),
                                       (0.975, 1, 5.024)])
def test_chi2_quantile_against_tables(p, dof, x):
    assert run_probes.chi2_quantile(p, dof) == pytest.approx(x, abs=1e-3)


def test_sigma_interval_of_30_samples():
    low, high = run_probes.sigma_interval(1000.0, SAMPLES)
    assert low == pytest.approx(1000 * math.sqrt(29 / 45.7223), rel=1e-4)
    assert high == pytest.approx(1000 * math.sqrt(29 / 16.0471), rel=1e-4)


@pytest.mark.parametrize("call", [lambda: run_probes.sigma_interval(1.0, 1),
                                  lambda: run_probes.chi2_quantile(0, 29),
                                  lambda: run_probes.chi2_quantile(1, 29),
                                  lambda: run_probes.chi2_quantile(0.5, 0)])
def test_interval_refuses_what_has_none(call):
    with pytest.raises(ValueError):
        call()


# ---- The sa case on staged folders -------------------------------------------

def die_flip(corner: str, seed: int) -> float:
    """A flip per die, negative on every third seed, larger at tt."""
    scale = 3.0 if corner == "tt_025C_1v80" else 2.0
    return scale * (seed * 97.3 - 1000 if seed % 3 else -seed * 11.1)


@pytest.fixture
def sa_base(tmp_path, monkeypatch):
    monkeypatch.setattr(run_probes, "kit_lib", lambda: Path("/kit/sky130.lib.spice"))
    return tmp_path / "run"


def stage_sa(base: Path, logs: dict):
    """Make every folder of the sa case hold a finished run, so that no ngspice starts."""
    for folder, deck, inc in run_probes.sa_jobs(base):
        folder.mkdir(parents=True, exist_ok=True)
        for name in [deck, *run_probes.includes(deck)]:
            shutil.copy(PROBES / name, folder / name)
        (folder / "run.inc").write_text(inc)
        (folder / "run.log").write_text(logs[folder.name])


def sa_logs() -> dict:
    logs = {}
    for corner in run_probes.CORNERS:
        logs[f"sa_offset_{corner}_mmoff"] = sa_log(flip=0.3)
        for seed in range(1, SAMPLES + 1):
            logs[f"sa_offset_{corner}_mm_s{seed:02d}"] = sa_log(flip=die_flip(corner, seed))
    return logs


def test_sa_jobs_run_the_same_seeds_at_both_corners(sa_base):
    jobs = run_probes.sa_jobs(sa_base)
    assert len(jobs) == 2 * (1 + SAMPLES)
    assert {deck for _, deck, _ in jobs} == {"sa_offset.sp"}
    seeds = {}
    for folder, _, inc in jobs:
        if "_mm_s" in folder.name:
            corner, seed = re.fullmatch(r"sa_offset_(\w+)_mm_s(\d+)", folder.name).groups()
            assert f"\n.option seed={int(seed)}\n" in inc and "_mm\n" in inc
            seeds.setdefault(corner, []).append(int(seed))
    assert seeds == {c: list(range(1, SAMPLES + 1)) for c in run_probes.CORNERS}


def test_sa_folders_hold_sa_cell_not_cc_cell(sa_base):
    assert run_probes.includes("sa_offset.sp") == ["bisect.ctl", "sa_cell.sp"]
    assert run_probes.includes("cc_offset.sp") == ["bisect.ctl", "cc_cell.sp"]
    assert run_probes.sample_count("sa_offset.sp") == SAMPLES
    assert run_probes.sample_count("cc_offset.sp") == run_probes.SAMPLES


def test_sa_case_reads_the_figures(sa_base):
    stage_sa(sa_base, sa_logs())
    results = run_probes.sa_case(sa_base)
    for corner in run_probes.CORNERS:
        flips = [die_flip(corner, s) for s in range(1, SAMPLES + 1)]
        r = results[corner]
        assert r["flips_na"] == pytest.approx(flips)
        assert r["systematic_na"] == pytest.approx(0.3)
        assert r["sigma_na"] == pytest.approx(statistics.stdev(flips))
        assert r["mean_na"] == pytest.approx(statistics.fmean(flips))
        assert r["ones_unforced"] == sum(f < 0 for f in flips) == 17
        assert r["sigma_low_na"] < r["sigma_na"] < r["sigma_high_na"]
        assert r["slowest_resolve_ps"] == pytest.approx(1090.6)
        assert r["earliest_read_ps"] == READ_PS


def test_sa_case_counts_ones_from_the_sign_of_the_flip():
    offsets = {"sa_offset_tt_025C_1v80_mmoff": 0.3, "sa_offset_ss_100C_1v60_mmoff": -0.3}
    for corner in run_probes.CORNERS:
        for seed in range(1, SAMPLES + 1):
            offsets[f"sa_offset_{corner}_mm_s{seed:02d}"] = -0.3 if seed == 7 else 0.3
    resolves = {name: {"read_ps": READ_PS, "slowest_resolve_ps": 800} for name in offsets}
    results = run_probes.sa_summary(offsets, resolves)
    assert [results[c]["ones_unforced"] for c in run_probes.CORNERS] == [1, 1]


@pytest.mark.parametrize("name", ["sa_offset_ss_100C_1v60_mm_s30", "sa_offset_tt_025C_1v80_mmoff"])
def test_sa_summary_refuses_a_missing_die(name):
    offsets = {n: 1.0 for n in sa_logs()}
    resolves = {n: {"read_ps": READ_PS, "slowest_resolve_ps": 800} for n in offsets}
    del offsets[name]
    with pytest.raises(RuntimeError, match=name):
        run_probes.sa_summary(offsets, resolves)


@pytest.mark.parametrize("log, error", [
    ("step i_na = 0 resp = 1\nflip_na = 12nA\noffset_na = 0\n", ValueError),
    ("step i_na = 0 resp = 1\nbisect: no flip in the bracket\n", RuntimeError),
    (sa_log(ends=(700, READ_PS + 0.001)), RuntimeError),
    (sa_log().replace("read_ps = 3000\n", ""), RuntimeError),
])
def test_sa_case_refuses_one_bad_die(sa_base, log, error):
    logs = sa_logs()
    logs["sa_offset_ss_100C_1v60_mm_s17"] = log
    stage_sa(sa_base, logs)
    with pytest.raises(error):
        run_probes.sa_case(sa_base)
