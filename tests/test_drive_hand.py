# ==============================================================================
# test_drive_hand.py
# drive bench evdrv_fall_ps against C vdd/2 over Idsat
# ==============================================================================

import os
import re
from pathlib import Path

import pytest

from tests.runner import run, sim_figures
from toss.spicefig import figure

ROOT = Path(__file__).resolve().parents[1]

CONFIG = "signoff/toss.toml"
BENCH  = "benches/drive.sp"
CELL   = "EVDRV_X2"
CORNER = "tt_025C_1v80"
VDD    = 1.8

# bounds on bench / (C x vdd/2 / I)
# Measured with signoff sim at tt_025C_1v80 on 2026-12-19: evdrv_fall_ps = 135.12 against a hand
# figure of 20.62 ps (C = 12.567 fF load + 0.653 fF on Y = 13.220 fF, I = 577.09 uA), a ratio of
# 6.55. The hand figure is the output stage alone with a step on its gate. The bench adds the input
# stage (about 74 ps from A to n1), the slow rise of n1 and the drain junctions, which no capacitor
# of the netlist holds. The bounds catch a factor of 2 in C, in I or in the bench's delay.
LOWEST  = 5.0
HIGHEST = 8.0

OUTPUT_NFETS = """* output nfets
.lib {lib} tt
.temp 25
Vd d 0 {vdd}
XM1 d d 0 0 sky130_fd_pr__nfet_01v8 W=0.435 L=0.15 nf=1 m=3
.control
set num_threads=1
op
let output_id_ua = -1e6 * i(Vd)
print output_id_ua
.endc
.end
"""

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}


# ---- Hand figures ------------------------------------------------------------

@pytest.fixture(scope="module")
def layout_built():
    """Fail, never skip, when the layout or the configuration is missing."""
    if not (ROOT / "build/gds" / f"{CELL}.gds").is_file():
        pytest.fail(f"build/gds has no {CELL}: run `make layout` first")
    if not (ROOT / CONFIG).is_file():
        pytest.fail(f"{CONFIG} is missing")


def load_ff() -> float:
    match = re.search(r"^\.param\s+cload_ff\s*=\s*([0-9.eE+-]+)\s*$",
                      (ROOT / BENCH).read_text(), re.MULTILINE)
    if match is None:
        pytest.fail(f"{BENCH} sets no .param cload_ff")
    return float(match.group(1))


def output_id_ua(folder: Path) -> float:
    """Drain current in uA of the three output nfets at vgs = vds = vdd, kit tt model, 25 C."""
    lib = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        pytest.fail(f"no kit library at {lib}: set PDK_ROOT")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "output.sp").write_text(OUTPUT_NFETS.format(lib=lib, vdd=VDD))
    done = run(["ngspice", "-b", "output.sp"], folder, 120)
    assert done.returncode == 0, done.stdout + done.stderr
    return figure(done.stdout, "output_id_ua")


def net_capacitance_ff(netlist: str, net: str) -> float:
    """Sum of every capacitor with `net` at either end, each counted once, in fF."""
    total = 0.0
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Cc" or net not in fields[1:3]:
            continue
        match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([fFaApP]?)", fields[3])
        if match is None:
            pytest.fail(f"capacitor value not read: {line}")
        total += float(match.group(1)) * SCALE[match.group(2).lower()] * 1e15
    return total


def y_capacitance_ff(folder: Path) -> float:
    # --out keeps signoff from emptying build/signoff/toss, where signoff run reports
    done = run(["signoff", "extract", CONFIG, CELL, "--to", str(folder / "extracted"),
                "--out", str(folder / "log")], ROOT, 600)
    assert done.returncode == 0, done.stdout + done.stderr

    netlist = folder / "extracted" / f"{CELL}.spice"
    if not netlist.is_file():
        pytest.fail(f"signoff extract wrote no {netlist}")
    capacitance = net_capacitance_ff(netlist.read_text(), "Y")
    assert capacitance > 0, f"no capacitor on Y in {netlist}"
    return capacitance


# ---- Hand against bench ------------------------------------------------------

@pytest.fixture(scope="module")
def bench(layout_built, tmp_path_factory):
    return sim_figures(ROOT, CONFIG, "drive", CORNER, tmp_path_factory.mktemp("signoff"))


def test_evdrv_fall_against_hand(bench, tmp_path):
    current_ua = output_id_ua(tmp_path / "nfets")
    assert current_ua > 0, "the nfets' current flows out of their drain: sign swapped"

    total_ff = load_ff() + y_capacitance_ff(tmp_path / "extract")
    hand_ps = total_ff * 1e-15 * (VDD / 2) / (current_ua * 1e-6) * 1e12

    if "evdrv_fall_ps" not in bench:
        pytest.fail(f"signoff sim printed no evdrv_fall_ps: {bench}")
    bench_ps = bench["evdrv_fall_ps"]

    ratio = bench_ps / hand_ps
    assert LOWEST < ratio < HIGHEST, (
        f"evdrv_fall_ps = {bench_ps} ps, hand = {hand_ps:.2f} ps "
        f"(C = {total_ff:.3f} fF, I = {current_ua:.2f} uA), ratio {ratio:.2f}")


def test_net_capacitance_counts_either_end():
    netlist = ("X1 Y n1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.435 l=0.15\n"
               "Cw0 VGND Y 1e-16\nCw1 Y n1 2e-16\nCw2 A VGND 5e-16\nC3 Y VPWR 0.3f\n")
    assert net_capacitance_ff(netlist, "Y") == pytest.approx(0.6)
    assert net_capacitance_ff(netlist, "YB") == 0


# ---- The bench's own buf_2 against the kit's Liberty -------------------------

# The bench's slew and load are the kit's grid point (0.0531329 ns, 0.0125672 pF). On 2026-12-19 the
# bench gave buf2_rise_ps 132.87 and buf2_fall_ps 158.09 against the table's 129.45 and 143.57 ps
# (+2.6 %, +10.1 %). A band of 15 % holds both and catches a swapped edge, which would put 158.09
# against 129.45 (+22 %), as well as a factor of 2.
KIT_LIB   = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SLEW_NS   = 0.0531329
LOAD_PF   = 0.0125672
KIT_BAND  = 0.15


def kit_table(text: str, cell: str, table: str) -> float:
    """The value of `table` (cell_rise, cell_fall) of `cell` at the bench's grid point, in ps."""
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        pytest.fail(f"the kit's Liberty has no cell {cell}")
    end = text.find("\n    cell (", start + 1)
    found = re.search(rf'{table} \("[^"]*"\) \{{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);'
                      rf'\s*values\(((?:"[^"]*",?\s*\\?\s*)+)\);', text[start:end])
    if found is None:
        pytest.fail(f"no {table} table in {cell}")
    slews = [float(x) for x in found.group(1).split(",")]
    loads = [float(x) for x in found.group(2).split(",")]
    rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', found.group(3))]
    i = next((k for k, v in enumerate(slews) if abs(v - SLEW_NS) < 1e-7), None)
    j = next((k for k, v in enumerate(loads) if abs(v - LOAD_PF) < 1e-7), None)
    if i is None or j is None:
        pytest.fail(f"the bench's point is not on the grid of {cell} {table}")
    return rows[i][j] * 1e3


@pytest.mark.parametrize("edge, table", [("rise", "cell_rise"), ("fall", "cell_fall")])
def test_buf2_against_the_kit_liberty(bench, edge, table):
    lib = Path(os.environ.get("PDK_ROOT", "")) / KIT_LIB
    if not lib.is_file():
        pytest.fail(f"no kit Liberty at {lib}: set PDK_ROOT")
    kit_ps = kit_table(lib.read_text(), "sky130_fd_sc_hd__buf_2", table)
    name = f"buf2_{edge}_ps"
    if name not in bench:
        pytest.fail(f"signoff sim printed no {name}: {bench}")
    assert abs(bench[name] / kit_ps - 1) < KIT_BAND, f"{name} = {bench[name]} ps, kit {kit_ps:.2f} ps"


def test_kit_table_reads_the_grid_point():
    text = ('    cell ("x") {\n cell_rise ("t") {\n index_1("0.01, 0.0531329");\n'
            ' index_2("0.0125672, 0.03");\n values("1, 2", \\\n "0.1294499, 4");\n }\n')
    assert kit_table(text, "x", "cell_rise") == pytest.approx(129.4499)


def test_kit_table_refuses_a_point_off_the_grid_or_a_missing_table():
    text = '    cell ("x") {\n cell_rise ("t") {\n index_1("0.01, 0.05");\n index_2("0.0125672");\n values("1", "2");\n }\n'
    with pytest.raises(pytest.fail.Exception):
        kit_table(text, "x", "cell_rise")
    with pytest.raises(pytest.fail.Exception):
        kit_table(text, "x", "cell_fall")
