# ==============================================================================
# test_verilog.py
# Functional models of the support cells under Icarus
# ==============================================================================

from pathlib import Path

import pytest

from tests.runner import run
from toss.cells import support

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
