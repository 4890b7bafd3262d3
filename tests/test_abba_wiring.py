# ==============================================================================
# test_abba_wiring.py
# The abba rows see a one-sided source wire
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from tests.runner import run, sim_figures

ROOT   = Path(__file__).resolve().parents[1]
PATCH  = "tests/faults/abba_one_sided_source.patch"
CONFIG = "signoff/devices.toml"
CORNER = "tt_025C_1v80"

# Measured with signoff sim at tt_025C_1v80 on 2026-12-19: n_mismatch_pct went from -0.0097 % on the
# drawn pair to -0.1124 % with the li1 source wire, a shift of -0.103 points (A loses current). The
# test asks for half of that shift, in that sense, so that it holds while the drawing is refined.
LEAST_SHIFT_PCT = 0.05


def project_copy(folder: Path) -> Path:
    """The project's tracked and new files in `folder`, sharing the checkout's .venv.

    Times are kept, so that make finds the shared .venv newer than pyproject.toml.
    """
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout.split("\n")
    for name in filter(None, listed):
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    venv = ROOT / ".venv"
    if not (venv / ".installed").is_file():
        pytest.fail("the checkout has no .venv: run `make venv` first")
    (folder / ".venv").symlink_to(venv)
    return folder


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    if not (ROOT / "build/gds/NPAIR_ABBA.gds").is_file():
        pytest.fail("build/gds has no NPAIR_ABBA.gds: run `make layout` first")
    return sim_figures(ROOT, CONFIG, "abba", CORNER, tmp_path_factory.mktemp("clean"))


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    copy = project_copy(tmp_path_factory.mktemp("copy"))
    done = run(["patch", "-p1", "--forward", "-i", PATCH], copy, 60)
    assert done.returncode == 0 and "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout
    done = run(["make", "-s", "layout"], copy, 600)
    assert done.returncode == 0, done.stdout + done.stderr
    return sim_figures(copy, CONFIG, "abba", CORNER, copy / "build/sim")


def test_the_drawn_pair_meets_its_row(clean):
    assert abs(clean["n_mismatch_pct"]) < 0.1 and abs(clean["p_mismatch_pct"]) < 0.1, clean


def test_a_longer_source_wire_on_a_lowers_a(clean, planted):
    shift = planted["n_mismatch_pct"] - clean["n_mismatch_pct"]
    assert shift < -LEAST_SHIFT_PCT, (clean, planted)
    assert planted["abs_mismatch_pct"] - clean["abs_mismatch_pct"] > LEAST_SHIFT_PCT
    assert planted["n_ib_ua"] == pytest.approx(clean["n_ib_ua"], rel=1e-4)
