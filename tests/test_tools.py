# ==============================================================================
# test_tools.py
# A missing EDA tool stops make with its name
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ["magic", "netgen", "xschem", "ngspice", "klayout", "signoff"]


def make_tools(path_dir):
    make = shutil.which("make")
    assert make, "make is not on PATH"
    env = dict(os.environ, PATH=str(path_dir))
    return subprocess.run([make, "-s", "tools"], cwd=ROOT, env=env, capture_output=True, text=True)


def bin_without(tmp_path, missing):
    """A PATH folder that holds every tool but `missing`."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in TOOLS:
        if tool != missing:
            found = shutil.which(tool)
            assert found, f"{tool} is not on PATH"
            (folder / tool).symlink_to(found)
    return folder


def test_all_tools_present(tmp_path):
    done = make_tools(bin_without(tmp_path, None))
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("missing", ["magic", "netgen", "xschem", "ngspice"])
def test_a_missing_tool_is_named(tmp_path, missing):
    done = make_tools(bin_without(tmp_path, missing))
    assert done.returncode != 0
    assert f"'{missing}'" in done.stderr
