# ==============================================================================
# test_netlist.py
# Schematic netlisting opens no TCP listener
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = "NM8_1X8"
RUN_TIMEOUT_S = 120


def traced(cmd, home):
    strace = shutil.which("strace")
    if strace is None:
        pytest.fail("strace is not on PATH")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    trace = home / "trace.txt"
    env = dict(os.environ, HOME=str(home))
    done = subprocess.run([strace, "-f", "-e", "trace=bind,listen", "-o", str(trace), *cmd], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    assert done.returncode == 0, done.stdout + done.stderr
    return trace.read_text()


def test_the_netlist_rule_listens_nowhere(tmp_path):
    target = f"build/netlist/{CELL}.spice"
    trace = traced(["make", "-s", "-B", target, f"HOME={tmp_path}"], tmp_path)
    assert f".subckt {CELL} " in (ROOT / target).read_text()
    assert "listen(" not in trace and "htons(2022)" not in trace, trace


def test_the_kit_rcfile_alone_would_listen(tmp_path):
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/xschem/xschemrc"
    if not rcfile.is_file():
        pytest.fail(f"no xschemrc at {rcfile}: set PDK_ROOT")
    out = tmp_path / "out"
    out.mkdir()
    cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl",
           "set lvs_netlist 1; set undo_type memory", "-o", str(out), f"xschem/{CELL}.sch"]
    assert "htons(2022)" in traced(cmd, tmp_path)
