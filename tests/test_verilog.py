# ==============================================================================
# test_verilog.py
# Functional models of the support cells and PUFSA_X1 under Icarus
# ==============================================================================

from pathlib import Path

import pytest

from tests.runner import run
from toss.cells import support
from toss.char import plan

ROOT = Path(__file__).resolve().parents[1]

# outputs for one set of inputs, all as "0" or "1"
EXPECTED = {
    "TAPCAP":   lambda v: {},
    "TIE":      lambda v: {"HI": "1", "LO": "0"},
    "EVDRV_X2": lambda v: {"Y": v["A"]},
    "OBUF_X2":  lambda v: {"Y": v["A"]},
}


def bench_text(cell):
    """Every input combination from the cell's LEF pin table, each printed as one line of net=value."""
    pins = support.PINS[cell]
    inputs = [net for net, d in pins.items() if d == "INPUT"]
    outputs = [net for net, d in pins.items() if d == "OUTPUT"]
    shown = inputs + outputs
    ports = ", ".join(f".{net}({net})" for net in pins)
    fmt = "tb:" + "".join(f" {net}=%b" for net in shown)
    args = "".join(f", {net}" for net in shown)
    drive = f"{{{', '.join(inputs)}}} = i;" if inputs else ""
    return "\n".join([
        "`timescale 1ns / 1ps",
        "module tb;",
        *(f"  reg {net};" for net in inputs),
        *(f"  wire {net};" for net in outputs),
        "  supply1 VPWR;",
        "  supply0 VGND;",
        "  integer i;",
        f"  {cell} dut ({ports});",
        "  initial begin",
        f"    for (i = 0; i < {2 ** len(inputs)}; i = i + 1) begin",
        f"      {drive}",
        f'      #1 $display("{fmt}"{args});',
        "    end",
        "    $finish;",
        "  end",
        "endmodule",
        "",
    ])


@pytest.mark.parametrize("cell", sorted(support.CELLS))
def test_model_under_icarus(tmp_path, cell):
    (tmp_path / "tb.v").write_text(bench_text(cell))
    model = ROOT / "verilog" / f"{cell}.v"
    assert model.is_file(), model

    done = run(["iverilog", "-o", "tb.vvp", "tb.v", str(model)], tmp_path, 60)
    assert done.returncode == 0, done.stdout + done.stderr
    done = run(["vvp", "-n", "tb.vvp"], tmp_path, 60)
    assert done.returncode == 0, done.stdout + done.stderr

    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("tb:")]
    inputs = [net for net, d in support.PINS[cell].items() if d == "INPUT"]
    assert len(rows) == 2 ** len(inputs), done.stdout
    for row in rows:
        values = dict(item.split("=") for item in row)
        for net, want in EXPECTED[cell](values).items():
            assert values[net] == want, (cell, values)


# ---- PUFSA_X1: precharge, evaluate, hold ------------------------------------------

HOLD_NS = plan.SA_HOLD_NS

# (PRE_N, CLK) in turn, each held 1 ns, with Q and QB as (RESPONSE = 1, RESPONSE = 0)
SA_STEPS = [
    ("00", ("11", "11")),    # precharge
    ("10", ("11", "11")),    # the gap: PRE_N high, CLK low
    ("11", ("10", "01")),    # evaluate
    ("10", ("10", "01")),    # held after CLK falls
    ("11", ("10", "01")),    # a second CLK edge changes nothing
    ("00", ("11", "11")),    # precharge again
    ("01", ("xx", "xx")),    # CLK high while PRE_N is low
    ("11", ("xx", "xx")),    # PRE_N rising while CLK is high leaves it unknown
    ("10", ("xx", "xx")),
    ("11", ("xx", "xx")),    # and no evaluation without a precharge
    ("00", ("11", "11")),
]

# The same with CLK held low for times around HOLD_NS, each step as (PRE_N CLK, ns, outputs)
EVALUATED = [("00", 1, ("11", "11")), ("10", 1, ("11", "11")), ("11", 1, ("10", "01"))]
SA_LOW_STEPS = {
    "just under the hold time": EVALUATED + [("10", HOLD_NS - 0.5, ("10", "01")),
                                             ("11", 1, ("10", "01"))],
    "just past the hold time": EVALUATED + [("10", HOLD_NS + 0.5, ("xx", "xx")),
                                            ("11", 1, ("xx", "xx")), ("10", 1, ("xx", "xx")),
                                            ("00", 1, ("11", "11")), ("10", 1, ("11", "11")),
                                            ("11", 1, ("10", "01"))],
    "each CLK rise starts the time again": EVALUATED + [("10", HOLD_NS - 1, ("10", "01")),
                                                        ("11", 1, ("10", "01")),
                                                        ("10", HOLD_NS - 1, ("10", "01"))],
    "a precharged gap longer than the hold time": [("00", 1, ("11", "11")),
                                                   ("10", 2 * HOLD_NS, ("11", "11")),
                                                   ("11", 1, ("10", "01")),
                                                   ("10", HOLD_NS + 0.5, ("xx", "xx"))],
    # the routed block: sa_clk in phase with clk, 5 ns low between rises, no precharge between
    "the routed block's reads": EVALUATED + [("10", 5, ("10", "01")), ("11", 5, ("10", "01"))] * 20,
}


def sa_bench(response: int, steps: list) -> str:
    lines = ["`timescale 1ns / 1ps", "module tb;", "  reg pre_n = 1'b0, clk = 1'b0;", "  wire q, qb;",
             "  supply1 vpwr;", "  supply0 vgnd;",
             f"  PUFSA_X1 #(.RESPONSE(1'b{response})) dut (.PRE_N(pre_n), .CLK(clk), .Q(q), .QB(qb), "
             ".VPWR(vpwr), .VGND(vgnd));", "  initial begin"]
    for inputs, duration_ns, _ in steps:
        lines += [f"    {{pre_n, clk}} = 2'b{inputs};", f'    #{duration_ns} $display("tb: %b%b", q, qb);']
    return "\n".join(lines + ["    $finish;", "  end", "endmodule", ""])


def sa_rows(tmp_path, response: int, steps: list) -> tuple[list[str], list[str]]:
    """(outputs that the model shows, outputs expected) at the end of each step."""
    (tmp_path / "tb.v").write_text(sa_bench(response, steps))
    done = run(["iverilog", "-o", "tb.vvp", "tb.v", str(ROOT / "verilog/PUFSA_X1.v")], tmp_path, 60)
    assert done.returncode == 0, done.stdout + done.stderr
    done = run(["vvp", "-n", "tb.vvp"], tmp_path, 60)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [line.split()[1] for line in done.stdout.splitlines() if line.startswith("tb:")]
    return rows, [outputs[1 - response] for _, _, outputs in steps]


@pytest.mark.parametrize("response", [1, 0])
def test_pufsa_model_precharges_evaluates_and_holds(tmp_path, response):
    steps = [(inputs, 1, outputs) for inputs, outputs in SA_STEPS]
    rows, expected = sa_rows(tmp_path, response, steps)
    assert rows == expected, list(zip([inputs for inputs, _ in SA_STEPS], rows, expected))


@pytest.mark.parametrize("case", sorted(SA_LOW_STEPS))
@pytest.mark.parametrize("response", [1, 0])
def test_pufsa_model_with_clk_low(tmp_path, response, case):
    steps = SA_LOW_STEPS[case]
    rows, expected = sa_rows(tmp_path, response, steps)
    assert rows == expected, list(zip([(inputs, ns) for inputs, ns, _ in steps], rows, expected))


def test_pufsa_model_states_the_hold_time():
    text = (ROOT / "verilog/PUFSA_X1.v").read_text()
    assert f"localparam HOLD_NS = {HOLD_NS:g};" in text
