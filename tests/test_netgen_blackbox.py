# ==============================================================================
# test_netgen_blackbox.py
# Netgen without the kit setup never matches
# ==============================================================================

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/devices.toml"
CELLS = tomllib.loads((ROOT / CONFIG).read_text())["library"]["cells"]
RUN_TIMEOUT_S = 120

# black-box unique matches, cell to reason
KNOWN_MISSES = {}

NO_SETUP = object()
UNIQUE_MATCH = "Circuits match uniquely."
MISMATCHES = (
    "Netlists do not match.",
    "Top level cell failed pin matching.",
    "Subcell(s) failed matching.",
    "Property errors were found.",
    "Circuits match uniquely with port errors.",
    "Circuits match with",
)


# ---- Netgen runs -------------------------------------------------------------

def unique_match(report):
    """True for a unique match, False for any other verdict; no verdict raises."""
    _, found, verdict = report.rpartition("Final result:")
    lines = [line.strip() for line in verdict.splitlines() if line.strip()]
    if not found or not lines:
        raise ValueError("netgen gave no final result")
    if any(line.startswith(MISMATCHES) for line in lines):
        return False
    if lines[0] == UNIQUE_MATCH:
        return True
    raise ValueError(f"netgen verdict not understood: {lines[0]}")


def run_netgen(layout, schematic, cell, setup, folder):
    # Netgen takes any setup name holding "nosetup" as no setup at all. The file is checked
    # here so that only NO_SETUP can start a black-box run.
    if setup is NO_SETUP:
        setup_arg = "nosetup"
    elif Path(setup).is_file():
        setup_arg = str(setup)
    else:
        raise FileNotFoundError(f"netgen setup file {setup} does not exist")

    netgen = shutil.which("netgen")
    assert netgen, "netgen is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "lvs.out"
    done = subprocess.run([netgen, "-batch", "lvs", f"{layout} {cell}", f"{schematic} {cell}", setup_arg,
                           report.name], cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert report.is_file(), f"netgen wrote no {report.name}\n" + done.stdout[-2000:] + done.stderr[-2000:]
    return unique_match(report.read_text())


# ---- Netlist for LVS ---------------------------------------------------------

def lvs_netlist(text):
    """Extracted netlist as netgen should see it; an unknown element raises."""
    lines = text.splitlines()
    ports = next(line.split()[2:] for line in lines if line.lower().startswith(".subckt"))
    parent = {}

    def net_of(name):
        while parent.get(name, name) != name:
            name = parent[name]
        return name

    # wire resistors shorted onto their port
    for line in lines:
        if line.startswith("Rw"):
            kept, merged = net_of(line.split()[1]), net_of(line.split()[2])
            if merged in ports:
                kept, merged = merged, kept
            if kept != merged:
                parent[merged] = kept

    # Dummy fingers with drain, gate and source on one net are dropped, as the sign-off
    # match drops them. The schematic has no such devices.
    devices = []
    for line in lines:
        if line.startswith("X"):
            words = line.split()
            pins = [net_of(word) for word in words[1:5]]
            if pins[0] == pins[1] == pins[2]:
                continue
            devices.append(" ".join([words[0], *pins, *words[5:]]))
    used = set(ports) | {pin for device in devices for pin in device.split()[1:5]}

    # The tie of an untied substrate (untied_substrate to 0) reaches no device and no port,
    # so it is dropped with the wire capacitors.
    netlist = []
    for line in lines:
        if line.startswith(("X", "Rw", "Cw")):
            continue
        if line.startswith(("R", "C")) and not set(line.split()[1:3]) & used:
            continue
        if line.lower().startswith(".ends"):
            netlist.extend(devices)
        elif line.strip() and not line.startswith(("*", ".subckt")):
            raise ValueError(f"element not handled: {line}")
        netlist.append(line)
    return "\n".join(netlist) + "\n"


# ---- Extraction --------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    folder = tmp_path_factory.mktemp("extracted")
    logs = tmp_path_factory.mktemp("extract_logs")
    done = subprocess.run([signoff, "extract", CONFIG, *CELLS, "--to", str(folder), "--out", str(logs)],
                          cwd=ROOT, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.fixture(scope="module")
def kit_setup():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    return Path(pdk_root) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"


def compare(extracted, cell, setup, folder):
    layout = folder / f"{cell}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    layout.write_text(lvs_netlist((extracted / f"{cell}.spice").read_text()))
    return run_netgen(layout, ROOT / f"build/netlist/{cell}.spice", cell, setup, folder / "netgen")


# ---- Proof structures --------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_kit_setup_matches(extracted, kit_setup, tmp_path, cell):
    assert compare(extracted, cell, kit_setup, tmp_path)


@pytest.mark.parametrize("cell", CELLS)
def test_blackbox_netgen_does_not_match(extracted, tmp_path, cell):
    assert compare(extracted, cell, NO_SETUP, tmp_path) == (cell in KNOWN_MISSES)


def test_known_misses_are_proof_structures():
    assert set(KNOWN_MISSES) <= set(CELLS)


def test_a_missing_setup_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_netgen(tmp_path / "a.spice", tmp_path / "b.spice", "NM8_1X8", tmp_path / "setup.tcl", tmp_path)


# ---- Verdict and netlist helpers ---------------------------------------------

@pytest.mark.parametrize("report, matched", [
    ("Final result: Circuits match uniquely.\n",                              True),
    ("Final result: Netlists do not match.\n",                                False),
    ("Final result: Top level cell failed pin matching.\n",                   False),
    ("Final result: Circuits match uniquely.\nProperty errors were found.\n", False),
])
def test_verdict(report, matched):
    assert unique_match(report) is matched


@pytest.mark.parametrize("report", ["", "LVS Done.\n", "Final result: \n", "Final result: segfault\n"])
def test_no_verdict_raises(report):
    with pytest.raises(ValueError):
        unique_match(report)


def test_lvs_netlist():
    text = """* X, extracted by Magic
.subckt X D G S B
X0 D__t0 G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 S S S__t1 B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw0 D__t0 D 12.5
Rw1 S__t1 S 3.0
Cw0 D G 1e-16
Rfloat0 untied_substrate 0 1e15
.ends X
"""
    assert lvs_netlist(text).splitlines() == [
        "* X, extracted by Magic",
        ".subckt X D G S B",
        "X0 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        ".ends X",
    ]
    with pytest.raises(ValueError):
        lvs_netlist(text.replace("Rfloat0 untied_substrate", "R9 D"))
