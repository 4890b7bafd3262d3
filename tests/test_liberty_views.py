# ==============================================================================
# test_liberty_views.py
# Verilog specify, energy and pin capacitance against the Liberty tables
# ==============================================================================

import os
import re
from pathlib import Path

import pytest

from tests.runner import run, sim_figures

ROOT = Path(__file__).resolve().parents[1]
TT   = "tt_025C_1v80"

# The kit's buf_2 point of the drive bench: 0.0531329 ns, 0.0125672 pF (index 2 and 3).
DRIVE_POINT = (2, 3)
DRIVE_LOAD_PF = 0.0125672


def cell_text(corner: str, cell: str) -> str:
    text = (ROOT / f"lib/toss__{corner}.lib").read_text()
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


def pin_text(text: str, pin: str) -> str:
    """pin (pin) of one cell's text, up to the next pin."""
    block = text[text.index(f"pin ({pin})"):]
    end = block.find("\n    pin (", 1)
    return block if end < 0 else block[:end]


def table(text: str, pin: str, kind: str) -> list[list[float]]:
    """The first `kind` table under pin (pin) of one cell's text."""
    block = text[text.index(f"pin ({pin})"):]
    body = block[block.index(f"{kind} ("):]
    values = body[body.index("values ("):]
    values = values[:values.index(");")]
    return [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]


def specify(cell: str) -> dict[tuple[str, str], tuple[float | None, float]]:
    """(rise, fall) of each path; a clocked output's one delay is its fall, with no rise."""
    text = (ROOT / f"verilog/{cell}.v").read_text()
    delays = {(a, b): (float(rise), float(fall)) for a, b, rise, fall in
              re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)}
    delays.update({(a, b): (None, float(fall)) for a, b, fall in
                   re.findall(r"\(posedge (\w+) => \((\w+) : !?RESPONSE\)\) = ([\d.]+);", text)})
    return delays


# ---- Specify delays are table points ----------------------------------------------

@pytest.mark.parametrize("cell, arcs, point", [
    ("EVDRV_X2", [("A", "Y")], DRIVE_POINT),
    ("OBUF_X2", [("A", "Y")], DRIVE_POINT),
    ("PUFCC_X1", [("EQ", "Q"), ("EQ", "QB")], (0, 0)),
    ("PUFSA_X1", [("CLK", "Q"), ("CLK", "QB")], (0, 0)),
])
def test_specify_is_the_stated_table_point(cell, arcs, point):
    delays = specify(cell)
    assert sorted(delays) == sorted(arcs)
    text = cell_text(TT, cell)
    i, j = point
    for pin, out in arcs:
        rise, fall = delays[(pin, out)]
        if rise is None:
            assert "cell_rise" not in pin_text(text, out)
        else:
            assert rise == pytest.approx(table(text, out, "cell_rise")[i][j], abs=5e-4)
        assert fall == pytest.approx(table(text, out, "cell_fall")[i][j], abs=5e-4)


def test_a_swapped_specify_edge_is_told_apart():
    rise, fall = specify("EVDRV_X2")[("A", "Y")]
    assert abs(rise - fall) > 1e-3


# ---- Energy against the drive bench -----------------------------------------------

@pytest.fixture(scope="module")
def drive(tmp_path_factory):
    return sim_figures(ROOT, "signoff/toss.toml", "drive", TT, tmp_path_factory.mktemp("drive"))


@pytest.mark.parametrize("cell, figure", [("EVDRV_X2", "evdrv_energy_fj"), ("OBUF_X2", "obuf_energy_fj")])
def test_internal_energy_plus_the_load_is_the_drive_bench(drive, cell, figure):
    # Liberty's rise and fall internal energy leave out the load's C vdd^2, which the bench holds.
    text = cell_text(TT, cell)
    i, j = DRIVE_POINT
    rise = table(text, "Y", "rise_power")[i][j]
    fall = table(text, "Y", "fall_power")[i][j]
    total_fj = 1e3 * (rise + fall) + 1e3 * DRIVE_LOAD_PF * 1.8 ** 2
    assert total_fj == pytest.approx(drive[figure], rel=0.05)


# ---- Pin capacitance against an RC charge -------------------------------------------

RC_DECK = """* pin through a resistor
.lib {lib} tt
.temp 25
.include {netlist}
Vpwr vpwr 0 1.8
Vs s 0 pwl(0 0 1n 0 1.001n 1.8 5n 1.8 5.001n 0)
R1 s pin 20k
XP {nets}
Cq q 0 4.29f
Cqb qb 0 4.29f
.control
set num_threads=1
tran 1p 9n 0 1p
meas tran q_rise integ i(Vs) from=0.9n to=4.9n
meas tran q_fall integ i(Vs) from=4.9n to=9n
let c_rise = -q_rise / 1.8
let c_fall = q_fall / 1.8
print c_rise c_fall
.endc
.end
"""


# signoff does not re-simulate the PUF cells' pins, since a bench stands in for their arcs. The pin
# is charged through a resistor from a step rather than by a ramp, the other input held low as in
# the characteriser, and the charge of each edge over vdd is its capacitance. At tt (pytest run on
# ed330e6, the extracted netlists) the two ways gave 9.15 and 9.32 fF against 9.15 and 9.29 fF in
# Liberty for EQ, 2.90 and 2.88 fF against 2.89 and 2.89 fF for PRE_N, and 1.65 and 1.62 fF against
# 1.65 and 1.61 fF for CLK. Rise and fall differ by up to 3 %, which 5 % does not
# resolve, but PRE_N and CLK are told apart. The 50 % time of the RC charge is no measure here: the
# gates' Miller charge moves it by 20 % either way on PUFSA_X1.
@pytest.mark.parametrize("cell, pin, nets", [
    ("PUFCC_X1", "EQ", "pin q qb vpwr 0 PUFCC_X1"),
    ("PUFSA_X1", "PRE_N", "pin 0 q qb vpwr 0 PUFSA_X1"),
    ("PUFSA_X1", "CLK", "0 pin q qb vpwr 0 PUFSA_X1"),
])
def test_pin_capacitance_matches_an_rc_charge(tmp_path, cell, pin, nets):
    netlist = ROOT / f"build/extracted/{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run `make lib` first")
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    (tmp_path / "rc.sp").write_text(RC_DECK.format(lib=lib, netlist=netlist, nets=nets))
    done = run(["ngspice", "-b", "rc.sp"], tmp_path, 300)
    assert done.returncode == 0, done.stdout[-2000:]
    measured = {edge: float(value) * 1e12 for edge, value in
                re.findall(r"^c_(rise|fall) = ([-\d.e+]+)", done.stdout, re.M)}
    assert set(measured) == {"rise", "fall"}, done.stdout[-2000:]
    print(f"{cell} {pin}: {measured} pF")
    block = pin_text(cell_text(TT, cell), pin)
    for edge in ("rise", "fall"):
        table_pf = float(re.search(rf"{edge}_capacitance : ([\d.e+-]+);", block).group(1))
        assert measured[edge] == pytest.approx(table_pf, rel=0.05), (edge, measured, table_pf)
