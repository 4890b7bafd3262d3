# ==============================================================================
# test_makefile.py
# What make layout remakes, and what a failed recipe leaves
# ==============================================================================

import re
import shutil
from pathlib import Path

import pytest

from tests.runner import run

ROOT    = Path(__file__).resolve().parents[1]
DEVICES = {"NM8_1X8", "NM8_2X4", "PM8_1X8", "PM8_2X4", "NPAIR_ABBA", "PPAIR_ABBA"}
SUPPORT = {"TAPCAP", "TIE", "EVDRV_X2", "OBUF_X2"}
TILES   = {"TILE_PUFCC", "TILE_PUFSA"}
BITS    = {"PUFCC_X1", "PUFSA_X1"} | TILES


def remade(changed: str) -> set[str]:
    """Cells whose GDS `make layout` would remake if `changed` were new, on the built tree."""
    done = run(["make", "--no-print-directory", "-n", "-W", changed, "layout"], ROOT, 120)
    assert done.returncode == 0, done.stdout + done.stderr
    return set(re.findall(r"-m toss\.build (\S+) build/gds/", done.stdout))


def test_the_tree_is_built():
    assert remade("README.md") == set(), "build/ is out of date: run make layout"


@pytest.mark.parametrize("changed, cells", [
    ("toss/cells/pufcc.py",       {"PUFCC_X1", "TILE_PUFCC"}),
    ("toss/cells/pufsa.py",       {"PUFSA_X1", "TILE_PUFSA"}),
    ("toss/cells/latch.py",       BITS),
    ("toss/cells/proofs.py",      DEVICES),
    ("toss/cells/support.py",     SUPPORT | TILES),
    ("toss/tiles/tile.py",        TILES),
    ("toss/devices/placements.py", DEVICES | SUPPORT | BITS),
])
def test_a_generator_change_remakes_only_the_cells_it_draws(changed, cells):
    assert remade(changed) == cells


def test_a_failed_recipe_leaves_no_target(tmp_path):
    for part in ("Makefile", "pyproject.toml", "spec", "toss"):
        source = ROOT / part
        (shutil.copytree if source.is_dir() else shutil.copy)(source, tmp_path / part)
    (tmp_path / ".venv").mkdir()
    (tmp_path / ".venv/.installed").touch()
    (tmp_path / "build/gds").mkdir(parents=True)

    # a generator that writes its GDS and then fails
    failing = "sh -c 'touch \"$$4\"; exit 1' sh"
    done = run(["make", "--no-print-directory", "build/gds/TAPCAP.gds", f"PY={failing}"], tmp_path, 120)
    assert done.returncode != 0, done.stdout + done.stderr
    assert "Deleting file 'build/gds/TAPCAP.gds'" in done.stderr, done.stderr
    assert not (tmp_path / "build/gds/TAPCAP.gds").exists()
