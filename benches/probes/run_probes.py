# ==============================================================================
# run_probes.py
# Review-case probes in ngspice, with their figures
# ==============================================================================

import argparse
import json
import math
import os
import re
import shutil
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DESCRIPTION = "Run the review-case probes in ngspice batch mode and print their figures."

HERE          = Path(__file__).resolve().parent
ROOT          = HERE.parents[1]
SHARED        = ["bisect.ctl", "cc_cell.sp"]
SAMPLES       = 20   # seeds 1 to SAMPLES
WORKERS       = 2    # ngspice processes at once
RUN_TIMEOUT_S = 600

# corner: model sections with mismatch off and on, temp C, vdd V
CORNERS = {
    "tt_025C_1v80": ("tt", "tt_mm",  25, 1.80),
    "ss_100C_1v60": ("ss", "ss_mm", 100, 1.60),
}

# must match the foreach of cc_resolve.sp
K_SIGMAS = (3, 0.3, 0.03, 0.003)

# decks and their corners with mismatch samples
SAMPLED = {
    "bf_planned.sp":  ("tt_025C_1v80", "ss_100C_1v60"),
    "bf_mirrored.sp": ("tt_025C_1v80",),
    "cc_offset.sp":   ("tt_025C_1v80",),
}

# decks with their own includes or sample count
INCLUDES      = {"sa_offset.sp": ["bisect.ctl", "sa_cell.sp"]}
SAMPLE_COUNTS = {"sa_offset.sp": 30}


def includes(deck: str) -> list:
    return INCLUDES.get(deck, SHARED)


def sample_count(deck: str) -> int:
    return SAMPLE_COUNTS.get(deck, SAMPLES)


# ---- Runs --------------------------------------------------------------------

def kit_lib() -> Path:
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set")
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise SystemExit(f"no kit library at {lib}: set PDK_ROOT")
    return lib


def run_inc(corner: str, mismatch: bool, seed: int, extra: str) -> str:
    section_off, section_mm, temp_c, vdd_v = CORNERS[corner]
    section = section_mm if mismatch else section_off
    return (f"* {corner}, mismatch {'on' if mismatch else 'off'}, seed {seed}\n"
            f".lib {kit_lib()} {section}\n.temp {temp_c}\n.param vdd={vdd_v}\n"
            f".option seed={seed}\n{extra}")


def unchanged(folder: Path, deck: str, inc: str) -> bool:
    """True when folder already holds a finished run of these very inputs."""
    names = [deck, *includes(deck)]
    if not all((folder / n).is_file() for n in [*names, "run.inc", "run.log"]):
        return False
    same = all((folder / n).read_bytes() == (HERE / n).read_bytes() for n in names)
    return same and (folder / "run.inc").read_text() == inc


def run_one(folder: Path, deck: str, inc: str) -> str:
    """Log of one ngspice batch run in its own folder."""
    if unchanged(folder, deck, inc):
        return (folder / "run.log").read_text()

    folder.mkdir(parents=True, exist_ok=True)
    for name in [deck, *includes(deck)]:
        shutil.copy(HERE / name, folder / name)
    (folder / "run.inc").write_text(inc)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # /usr/bin/time writes the run's own user and system CPU seconds to cpu_s.
    cmd = ["/usr/bin/time", "-f", "%U %S", "-o", "cpu_s", "ngspice", "-b", deck]
    done = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)

    if done.returncode != 0:
        (folder / "failed.log").write_text(done.stdout + done.stderr)
        raise RuntimeError(f"ngspice failed in {folder}, see failed.log")
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return done.stdout + done.stderr


def cpu_seconds(base: Path, pattern: str = "*/cpu_s") -> float:
    return sum(sum(map(float, f.read_text().split())) for f in base.glob(pattern))


# ---- Logs --------------------------------------------------------------------

def refuse_failures(log: str):
    """Raise on a failed measure or an error, after which ngspice goes on with stale values."""
    bad = re.search(r"^.*(failed|error).*$", log, re.M | re.I)
    if bad:
        raise RuntimeError(f"ngspice reported: {bad.group(0).strip()}")


def flip_na(log: str):
    """Injection in nA at which the read-out flips, from a bisect.ctl log, or None without a rising flip.

    The probes report this flip point as their offset; the log's offset_na is its negative.
    """
    refuse_failures(log)

    steps = re.findall(r"^step i_na = (\S+) resp = (.*)$", log, re.M)
    if not steps or len(steps) != len(re.findall(r"^step ", log, re.M)):
        raise RuntimeError("no evaluation step, or a step line that does not parse")
    if any(resp.strip() not in ("0", "1") for _, resp in steps):
        raise RuntimeError("an evaluation step has no 0/1 response")

    found = re.search(r"^flip_na = (\S+)$", log, re.M)
    if found is None:
        if re.search(r"^bisect: no flip in the bracket$", log, re.M):
            return None
        raise RuntimeError("no flip_na line in the log, and no word that the search found no flip")
    value = float(found.group(1))
    if not math.isfinite(value):
        raise ValueError(f"flip_na is not finite: {found.group(1)}")

    # ngspice prints a negative value with one digit fewer, hence the tolerance
    offset = re.search(r"^offset_na = (\S+)$", log, re.M)
    if offset is None or not math.isclose(float(offset.group(1)), -value, rel_tol=1e-4, abs_tol=1e-9):
        raise RuntimeError("offset_na is missing or is not minus flip_na")
    return value


# ---- Offsets, cases 1 and 2 --------------------------------------------------

def offset_jobs(base: Path, deck: str, sampled: tuple):
    """(folder, deck, run.inc) for the mismatch-off corners and the sampled corners."""
    stem = deck.removesuffix(".sp")
    jobs = [(base / f"{stem}_{c}_mmoff", deck, run_inc(c, False, 1, "")) for c in CORNERS]
    for corner in sampled:
        for seed in range(1, sample_count(deck) + 1):
            jobs.append((base / f"{stem}_{corner}_mm_s{seed:02d}", deck,
                         run_inc(corner, True, seed, "")))
    return jobs


def run_logs(jobs) -> list:
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: run_one(*job), jobs))


def read_offsets(jobs, logs) -> dict:
    offsets = {job[0].name: flip_na(log) for job, log in zip(jobs, logs)}
    unfound = [name for name, value in offsets.items() if value is None]
    if unfound:
        raise RuntimeError(f"no offset found (no rising flip in the bracket): {', '.join(unfound)}")
    return offsets


def run_jobs(jobs):
    return read_offsets(jobs, run_logs(jobs))


def sample_stats(stem: str, corner: str, offsets: dict) -> dict:
    samples = [offsets[f"{stem}_{corner}_mm_s{s:02d}"] for s in range(1, SAMPLES + 1)]
    return {f"samples_{corner}_na": samples,
            f"sigma_{corner}_na": statistics.stdev(samples),
            f"mean_{corner}_na": statistics.fmean(samples)}


def summarise(stem: str, offsets: dict, sampled: tuple) -> dict:
    out = {}
    for corner in sampled:
        out.update(sample_stats(stem, corner, offsets))
    sigma = out["sigma_tt_025C_1v80_na"]
    for corner in CORNERS:
        sys_na = offsets[f"{stem}_{corner}_mmoff"]
        out[f"systematic_{corner}_na"] = sys_na
        out[f"ratio_{corner}"] = abs(sys_na) / sigma
    return out


# ---- Delays, case 2 ----------------------------------------------------------

def delay_figures(log: str) -> dict:
    """{k_sigma: {figure: value}} from a cc_resolve.sp log."""
    refuse_failures(log)
    figures = {}
    for k, name, value in re.findall(r"^figure k_sigma = (\S+) (\w+) = (.*)$", log, re.M):
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"k_sigma {k}: {name} is not finite: {value}")
        figures.setdefault(k, {})[name] = number

    for k in K_SIGMAS:
        if not {"delay_ps", "dq_rel_mv"} <= set(figures.get(str(k), {})):
            raise RuntimeError(f"k_sigma {k}: delay_ps or dq_rel_mv missing from the log")
    return figures


def resolve_case(base: Path, sigma_na: float) -> dict:
    jobs = [(base / f"cc_resolve_{c}_mmoff", "cc_resolve.sp",
             run_inc(c, False, 1, f".param sigma_na={sigma_na:.6g}\n")) for c in CORNERS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        logs = list(pool.map(lambda job: run_one(*job), jobs))
    out = {}
    for corner, log in zip(CORNERS, logs):
        fig = delay_figures(log)
        d_hi, d_mid, d_lo = (fig[str(k)]["delay_ps"] for k in K_SIGMAS[:3])
        tau = (d_lo - d_hi) / math.log(100)
        out[corner] = {"delay_3sigma_ps": d_hi, "delay_0.3sigma_ps": d_mid,
                       "delay_0.03sigma_ps": d_lo, "difference_ps": d_lo - d_hi,
                       "tau_fit_ps": tau, "mid_predicted_ps": (d_hi + d_lo) / 2,
                       "by_k_sigma": fig}
    return out


# ---- Output buffer load, DR20 ------------------------------------------------

OBUF_NETLIST = ROOT / "build/netlist/OBUF_X2.spice"
OBUF_DUMMY   = "obuf_x2_dummy.sp"
LIVE_STAGES  = ("XMN1", "XMP1", "XMN2", "XMP2")
SIGMA_TT_NA  = 3676  # cc_offset.sp, 20 tt_mm samples, probe run 2026-12-19

# variant: deck, include beside it, corners
DR20 = {
    "dr20_replica": ("dr20_replica.sp", OBUF_NETLIST.name, tuple(CORNERS)),
    "dr20_dummy":   ("dr20_dummy.sp",   OBUF_DUMMY,        tuple(CORNERS)),
    "dr20_swapped": ("dr20_swapped.sp", OBUF_NETLIST.name, ("tt_025C_1v80",)),
}


def include_source(name: str) -> Path:
    source = OBUF_NETLIST if name == OBUF_NETLIST.name else HERE / name
    if not source.is_file():
        raise SystemExit(f"no include file {source} (make layout writes the netlists)")
    return source


def stage_include(folder: Path, source: Path):
    """Copy source into folder, dropping the old log when the copy changes."""
    copy = folder / source.name
    if copy.is_file() and copy.read_bytes() == source.read_bytes():
        return
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").unlink(missing_ok=True)
    shutil.copy(source, copy)


def subckt_devices(text: str, name: str) -> dict:
    """{instance: rest of its line} inside .subckt name."""
    devices, inside = {}, False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1].upper() == name.upper()
        elif key == ".ends":
            inside = False
        elif inside:
            devices[words[0].upper()] = " ".join(words[1:])
    return devices


def check_live_stages(netlist: str, dummy: str):
    """Refuse a dummy include whose A and output stages are not those of the netlist."""
    drawn = subckt_devices(netlist, "OBUF_X2")
    copied = subckt_devices(dummy, "OBUF_X2_DUMMY")
    for name in LIVE_STAGES:
        if name not in drawn or drawn[name] != copied.get(name):
            raise RuntimeError(f"{name} of {OBUF_DUMMY} differs from the OBUF_X2 netlist")


def dr20_jobs(base: Path):
    """(folder, deck, run.inc) of every DR20 run, with its include staged."""
    check_live_stages(include_source(OBUF_NETLIST.name).read_text(),
                      include_source(OBUF_DUMMY).read_text())
    jobs = []
    for stem, (deck, include, corners) in DR20.items():
        for corner in corners:
            folder = base / f"{stem}_{corner}_mmoff"
            stage_include(folder, include_source(include))
            jobs.append((folder, deck, run_inc(corner, False, 1, "")))
    return jobs


def dr20_summary(offsets: dict) -> dict:
    """Offsets, shift (dummy minus replica) and swap difference, in nA."""
    out = {}
    for corner in CORNERS:
        replica = offsets[f"dr20_replica_{corner}_mmoff"]
        dummy = offsets[f"dr20_dummy_{corner}_mmoff"]
        out[corner] = {"replica_na": replica, "dummy_na": dummy, "shift_na": dummy - replica,
                       "shift_sigma_tt": (dummy - replica) / SIGMA_TT_NA}
    swapped = offsets["dr20_swapped_tt_025C_1v80_mmoff"]
    out["swapped_tt_025C_1v80_na"] = swapped
    out["swap_difference_na"] = swapped - out["tt_025C_1v80"]["replica_na"]
    return out


def dr20_case(base: Path) -> dict:
    return dr20_summary(run_jobs(dr20_jobs(base)))


# ---- PUFSA tile sigma --------------------------------------------------------

SA_DECK    = "sa_offset.sp"
SA_STEM    = SA_DECK.removesuffix(".sp")
CONFIDENCE = 0.95


def resolve_figures(log: str) -> dict:
    """Read time and the slower resolve of the last bracket's two ends, in ps, from an sa_offset.sp log.

    A die whose ends are not resolved before the read is refused, since its flip would then be
    set by how fast a weak bit resolves.
    """
    refuse_failures(log)
    reads = re.findall(r"^read_ps = (\S+)$", log, re.M)
    ends = re.findall(r"^resolve i_na = (\S+) resolve_ps = (\S+)$", log, re.M)
    if len(reads) != 1 or len(ends) != 2 or len(re.findall(r"^resolve ", log, re.M)) != 2:
        raise RuntimeError("the log has not exactly one read_ps line and two resolve lines")

    read_ps = float(reads[0])
    resolves = [float(value) for _, value in ends]
    if not all(math.isfinite(x) for x in [read_ps, *resolves]):
        raise ValueError("read_ps or a resolve time is not finite")
    if min(resolves) <= 0:
        raise RuntimeError("a resolve time is not after CLK's half swing")

    slowest = max(resolves)
    if slowest >= read_ps:
        raise RuntimeError(f"an end of the last bracket resolves at {slowest:.0f} ps, "
                           f"not before the read at {read_ps:.0f} ps")
    return {"read_ps": read_ps, "slowest_resolve_ps": slowest}


def gamma_lower(a: float, x: float) -> float:
    """Regularised lower incomplete gamma function P(a, x), by its power series."""
    if a <= 0:
        raise ValueError(f"gamma_lower needs a > 0, not {a}")
    if x <= 0:
        return 0.0
    term = total = 1.0 / a
    for k in range(1, 2000):
        term *= x / (a + k)
        total += term
        if term < total * 1e-17:
            return min(1.0, total * math.exp(a * math.log(x) - x - math.lgamma(a)))
    raise RuntimeError(f"the gamma series did not converge at a = {a}, x = {x}")


def chi2_quantile(p: float, dof: int) -> float:
    """x at which the chi-square distribution with dof degrees of freedom reaches p, by bisection."""
    if not 0 < p < 1 or dof < 1:
        raise ValueError(f"no chi-square quantile for p = {p}, dof = {dof}")
    lo, hi = 0.0, dof + 10 * math.sqrt(2 * dof) + 10
    for _ in range(200):
        mid = (lo + hi) / 2
        if gamma_lower(dof / 2, mid / 2) < p:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def sigma_interval(sigma: float, count: int, confidence: float = CONFIDENCE) -> tuple:
    """Two-sided interval of a normal sigma from a sample stdev of count values."""
    if count < 2:
        raise ValueError(f"no interval from {count} samples")
    dof, tail = count - 1, (1 - confidence) / 2
    return (sigma * math.sqrt(dof / chi2_quantile(1 - tail, dof)),
            sigma * math.sqrt(dof / chi2_quantile(tail, dof)))


def sa_jobs(base: Path):
    return offset_jobs(base, SA_DECK, tuple(CORNERS))


def sa_summary(offsets: dict, resolves: dict) -> dict:
    """Figures of each corner from the flips and resolve figures of every run, by folder name."""
    count = sample_count(SA_DECK)
    out = {"samples": count, "confidence": CONFIDENCE}
    for corner in CORNERS:
        names = [f"{SA_STEM}_{corner}_mm_s{s:02d}" for s in range(1, count + 1)]
        missing = [n for n in [f"{SA_STEM}_{corner}_mmoff", *names] if n not in offsets or n not in resolves]
        if missing:
            raise RuntimeError(f"no figures of {', '.join(missing)}")

        flips = [offsets[n] for n in names]
        sigma = statistics.stdev(flips)
        low, high = sigma_interval(sigma, count)
        runs = [resolves[n] for n in [f"{SA_STEM}_{corner}_mmoff", *names]]
        out[corner] = {
            "systematic_na": offsets[f"{SA_STEM}_{corner}_mmoff"],
            "mean_na": statistics.fmean(flips),
            "sigma_na": sigma,
            "sigma_low_na": low,
            "sigma_high_na": high,
            "ones_unforced": sum(flip < 0 for flip in flips),
            "slowest_resolve_ps": max(r["slowest_resolve_ps"] for r in runs),
            "earliest_read_ps": min(r["read_ps"] for r in runs),
            "flips_na": flips,
        }
    return out


def sa_case(base: Path) -> dict:
    jobs = sa_jobs(base)
    logs = run_logs(jobs)
    offsets = read_offsets(jobs, logs)
    resolves = {job[0].name: resolve_figures(log) for job, log in zip(jobs, logs)}
    return sa_summary(offsets, resolves)


# ---- Printout ----------------------------------------------------------------

def fmt(x, spec=".0f"):
    return "none" if x is None else format(x, spec)


def print_case1(results: dict):
    print("case 1: butterfly offsets (nA), 20 samples per sigma; ratios and shift in sigma_tt")
    print(f"{'form':12} {'sys tt':>8} {'sys ss':>8} {'sig tt':>7} {'mean tt':>8} {'sig ss':>7} "
          f"{'mean ss':>8} {'ratio tt':>9} {'ratio ss':>9} {'shift':>6}")
    for stem in ("bf_planned", "bf_mirrored"):
        r = results[stem]
        sys_tt, sys_ss = r["systematic_tt_025C_1v80_na"], r["systematic_ss_100C_1v60_na"]
        shift = (sys_ss - sys_tt) / r["sigma_tt_025C_1v80_na"]
        print(f"{stem:12} {fmt(sys_tt):>8} {fmt(sys_ss):>8} {fmt(r['sigma_tt_025C_1v80_na']):>7} "
              f"{fmt(r['mean_tt_025C_1v80_na']):>8} {fmt(r.get('sigma_ss_100C_1v60_na')):>7} "
              f"{fmt(r.get('mean_ss_100C_1v60_na')):>8} {fmt(r['ratio_tt_025C_1v80'], '.3f'):>9} "
              f"{fmt(r['ratio_ss_100C_1v60'], '.3f'):>9} {fmt(shift, '.2f'):>6}")


def print_case2(results: dict):
    sigma = results["cc_offset"]["sigma_tt_025C_1v80_na"]
    print(f"case 2: PUFCC-like pair, sigma_tt = {sigma:.0f} nA from 20 tt_mm samples")
    print(f"{'corner':14} {'k_sigma':>8} {'ioff_na':>9} {'delay_ps':>9} {'dq_rel_mv':>10} {'tau_wave_ps':>12}")
    for corner, r in results["cc_resolve"].items():
        for k in K_SIGMAS:
            f = r["by_k_sigma"][str(k)]
            print(f"{corner:14} {k:8} {k * sigma:9.1f} {f['delay_ps']:9.1f} {f['dq_rel_mv']:10.2f} "
                  f"{fmt(f.get('tau_wave_ps'), '.1f'):>12}")
    print(f"{'corner':14} {'d(0.03) - d(3) ps':>18} {'tau fit ps':>11} {'d(0.3) pred ps':>15}")
    for corner, r in results["cc_resolve"].items():
        print(f"{corner:14} {r['difference_ps']:18.1f} {r['tau_fit_ps']:11.1f} {r['mid_predicted_ps']:15.1f}")


def print_dr20(results: dict):
    print(f"DR20: PUFCC-like pair into OBUF_X2, mismatch off, offsets (nA); "
          f"shift is dummy minus replica, also in tt sigma ({SIGMA_TT_NA} nA)")
    print(f"{'corner':14} {'replica':>9} {'dummy':>9} {'shift':>9} {'shift/sigma':>12}")
    for corner in CORNERS:
        r = results[corner]
        print(f"{corner:14} {r['replica_na']:9.1f} {r['dummy_na']:9.1f} {r['shift_na']:9.1f} "
              f"{r['shift_sigma_tt']:12.3f}")
    print(f"replica with q on AB at tt_025C_1v80: {results['swapped_tt_025C_1v80_na']:.1f} nA, "
          f"{results['swap_difference_na']:+.1f} nA from q on A")


def print_sa(results: dict):
    count = results["samples"]
    print(f"PUFSA tile schematic: flip points (nA), mismatch off and {count} dies (seeds 1 to {count}); "
          f"sigma interval {results['confidence']:.0%} chi-square; ones read unforced (flip below 0)")
    print(f"{'corner':14} {'sys':>7} {'mean':>7} {'sigma':>7} {'sig low':>8} {'sig high':>9} "
          f"{'ones':>5} {'resolve ps':>11} {'read ps':>8}")
    for corner in CORNERS:
        r = results[corner]
        print(f"{corner:14} {r['systematic_na']:7.1f} {r['mean_na']:7.0f} {r['sigma_na']:7.0f} "
              f"{r['sigma_low_na']:8.0f} {r['sigma_high_na']:9.0f} {r['ones_unforced']:5d} "
              f"{r['slowest_resolve_ps']:11.0f} {r['earliest_read_ps']:8.0f}")
    for corner in CORNERS:
        print(f"flips {corner}: " + " ".join(f"{x:.1f}" for x in results[corner]["flips_na"]))


def main():
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--run", required=True, help="run name, e.g. the date 2026-12-19")
    parser.add_argument("--case", choices=("review", "dr20", "sa"), default="review",
                        help="dr20 runs only the OBUF_X2 dummy against replica probe, "
                             "sa only the offset sigma of the TILE_PUFSA schematic")
    args = parser.parse_args()
    base = ROOT / "build/probes" / args.run

    # DR20 alone, without the review cases
    if args.case == "dr20":
        results = dr20_case(base)
        results["ngspice_cpu_s_recorded"] = cpu_seconds(base, "dr20_*/cpu_s")
        (base / "dr20.json").write_text(json.dumps(results, indent=1))
        print_dr20(results)
        print(f"ngspice cpu time in the DR20 runs' cpu_s files: "
              f"{results['ngspice_cpu_s_recorded']:.0f} s; runs in {base}")
        return

    # PUFSA tile alone
    if args.case == "sa":
        results = sa_case(base)
        results["ngspice_cpu_s_recorded"] = cpu_seconds(base, f"{SA_STEM}_*/cpu_s")
        (base / "sa.json").write_text(json.dumps(results, indent=1))
        print_sa(results)
        print(f"ngspice cpu time in the PUFSA runs' cpu_s files: "
              f"{results['ngspice_cpu_s_recorded']:.0f} s; runs in {base}")
        return

    results = {}
    for deck, sampled in SAMPLED.items():
        stem = deck.removesuffix(".sp")
        results[stem] = summarise(stem, run_jobs(offset_jobs(base, deck, sampled)), sampled)
    results["cc_resolve"] = resolve_case(base, results["cc_offset"]["sigma_tt_025C_1v80_na"])
    results["ngspice_cpu_s_recorded"] = cpu_seconds(base)
    (base / "results.json").write_text(json.dumps(results, indent=1))

    print_case1(results)
    print_case2(results)
    print(f"ngspice cpu time in the runs' cpu_s files: {results['ngspice_cpu_s_recorded']:.0f} s; runs in {base}")


if __name__ == "__main__":
    main()
