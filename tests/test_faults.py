# ==============================================================================
# test_faults.py
# Every planted fault applies to the sources as they stand
# ==============================================================================

from pathlib import Path

import pytest

from tests.runner import run

ROOT    = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_the_faults_are_there():
    assert {p.name for p in PATCHES} >= {"pufcc_feedback_cut.patch", "pufsa_pre_clk_swap.patch"}


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_a_fault_says_what_it_is_and_applies(patch):
    first = patch.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug, ") and first.endswith(" (never applied to the product)."), first
    done = run(["git", "apply", "--check", str(patch)], ROOT, 60)
    assert done.returncode == 0, done.stderr


def test_a_patch_that_no_longer_applies_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    text = (ROOT / "tests/faults/pufsa_pre_clk_swap.patch").read_text()
    stale.write_text(text.replace('-    control(cell, "CLK"', '-    control(cell, "CLOCK"'))
    done = run(["git", "apply", "--check", str(stale)], ROOT, 60)
    assert done.returncode != 0
