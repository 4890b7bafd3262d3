# ==============================================================================
# ngspice.py
# One-thread ngspice runs in their own folders
# ==============================================================================

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from toss.spicefig import parse_figures

KIT_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"


class SimError(RuntimeError):
    """An ngspice run that failed or printed too little; the message names its folder."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def header(corner: Corner, netlists: list[Path]) -> str:
    """Models, temperature, supply and the cells, as signoff writes them for a deck."""
    pdk_root = os.environ.get("PDK_ROOT", "")
    kit_lib = Path(pdk_root) / KIT_LIB
    if not pdk_root or not kit_lib.is_file():
        raise SimError(f"PDK_ROOT does not hold {KIT_LIB}")
    lines = [f".lib {kit_lib} {corner.process}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    return "\n".join(lines)


FIGURE = "fig: "

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=12
"""


class Figures(dict):
    """Figures of one run, with the CPU time of its ngspice process."""
    cpu_s: float = 0.0


def run(deck: str, folder: Path, needs: list[str]) -> Figures:
    """Runs one deck in folder and returns its `name = number` figures, each name in needs present."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")

    # the log goes straight to its file, and wait4 gives this process's own CPU time
    with open(folder / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "run.log").read_text()
    if process.returncode != 0:
        raise SimError(f"{folder}: ngspice exited {process.returncode}")
    for line in log.splitlines():
        if "error" in line.lower() or line.rstrip().endswith("failed!"):
            raise SimError(f"{folder}: {line.strip()}")
    # decks echo their figures as "fig: name = number"
    figures = parse_figures("\n".join(line[len(FIGURE):] for line in log.splitlines()
                                      if line.startswith(FIGURE)))
    missing = [name for name in needs if name not in figures]
    if missing:
        raise SimError(f"{folder}: no figure {', '.join(missing)} in run.log")
    result = Figures(figures)
    result.cpu_s = usage.ru_utime + usage.ru_stime
    return result


def run_all(jobs: list[tuple[str, Path, list[str]]], workers: int) -> list[Figures]:
    """Runs (deck, folder, needs) jobs on `workers` one-thread processes, in order of the list."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda job: run(*job), jobs))
