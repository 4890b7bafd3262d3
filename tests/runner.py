# ==============================================================================
# runner.py
# Tool runs and signoff sim figures for the tests
# ==============================================================================

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from toss.spicefig import parse_figures, signoff_summary


def run(cmd: list[str], cwd: Path, timeout_s: int) -> subprocess.CompletedProcess:
    if shutil.which(cmd[0]) is None:
        pytest.fail(f"{cmd[0]} is not on PATH")

    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        return subprocess.run(cmd, cwd=cwd, env=env, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(cmd)} ran past {timeout_s} s")


def sim_figures(root: Path, config: str, bench: str, corner: str, out: Path) -> dict[str, float]:
    """Every figure that `signoff sim` prints for one bench at one corner, mismatch off."""
    done = run(["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)], root, 1800)
    # Exit 1 is also a missed row, which signoff run judges. The figures must still be printed.
    assert done.returncode in (0, 1), done.stdout + done.stderr
    return parse_figures(signoff_summary(done.stdout, bench, corner))


def icarus_states(folder: Path, bench: str, models: list[Path], names: list[str]) -> dict[str, dict[str, str]]:
    """Run a Verilog bench in Icarus; each named line "NAME a=1 b=0" it prints, as {NAME: {a: 1, ...}}."""
    (folder / "tb.v").write_text(bench)
    done = run(["iverilog", "-g2012", "-gspecify", "-o", "tb.vvp", "tb.v", *map(str, models)], folder, 60)
    assert done.returncode == 0, done.stdout + done.stderr
    done = run(["vvp", "tb.vvp"], folder, 60)
    assert done.returncode == 0, done.stdout + done.stderr
    states = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if words and words[0] in names:
            states[words[0]] = dict(w.split("=") for w in words[1:])
    assert set(states) == set(names), done.stdout
    return states


def load_script(path: Path):
    """A project script that is not in a package, as a module."""
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
