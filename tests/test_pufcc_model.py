# ==============================================================================
# test_pufcc_model.py
# PUFCC_X1's Verilog model against the forced outcomes
# ==============================================================================

import json
import math
from pathlib import Path

import pytest

from tests.runner import icarus_states

ROOT   = Path(__file__).resolve().parents[1]
REPORT = ROOT / "build/signoff/toss/report.json"
MODELS = ["TILE_PUFCC", "PUFCC_X1", "OBUF_X2", "TAPCAP"]

BENCH = """\
`timescale 1ns / 1ps
module tb;
  reg eq = 1'b1;
  wire q, qb, y;
  supply1 vpwr;
  supply0 vgnd;
  TILE_PUFCC #(.RESPONSE(1'b@RESPONSE@)) dut (.EQ(eq), .Q(q), .QB(qb), .Y(y), .VPWR(vpwr), .VGND(vgnd));
  initial begin
    #3 $display("equalised y=%b q=%b qb=%b", y, q, qb);
    eq = 1'b0;
    #12 $display("released y=%b q=%b qb=%b", y, q, qb);
    $finish;
  end
endmodule
"""


def outcomes(text: str) -> dict[int, str]:
    """{RESPONSE: outcome of Y} from signoff's report: +Ioff stands for 1, -Ioff for 0."""
    figures = json.loads(text)["figures"]
    found = {}
    for response, name in ((1, "spec.pufcc_y_plus"), (0, "spec.pufcc_y_minus")):
        value = figures.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not -0.05 <= value <= 1.05:
            raise ValueError(f"{name} is not a fraction of vdd in the report: {value!r}")
        found[response] = "1" if value > 0.5 else "0"
    return found


def model(response: int, folder: Path) -> dict[str, dict[str, str]]:
    return icarus_states(folder, BENCH.replace("@RESPONSE@", str(response)),
                         [ROOT / "verilog" / f"{m}.v" for m in MODELS], ["equalised", "released"])


@pytest.mark.after_signoff
@pytest.mark.parametrize("response", [0, 1])
def test_model_gives_the_forced_outcome(tmp_path, response):
    if not REPORT.is_file():
        pytest.fail(f"no {REPORT}: run `signoff run signoff/toss.toml` first")
    expected = outcomes(REPORT.read_text())[response]
    states = model(response, tmp_path)
    assert states["released"] == {"y": expected, "q": str(response), "qb": str(1 - response)}


@pytest.mark.parametrize("response", [0, 1])
def test_model_is_unknown_while_equalised(tmp_path, response):
    assert model(response, tmp_path)["equalised"] == {"y": "x", "q": "x", "qb": "x"}


def test_outcomes_read_the_two_rows():
    text = json.dumps({"figures": {"spec.pufcc_y_plus": 0.99, "spec.pufcc_y_minus": 2e-7}})
    assert outcomes(text) == {1: "1", 0: "0"}


@pytest.mark.parametrize("text", [
    "",
    "{",
    json.dumps({"figures": {}}),
    json.dumps({"figures": {"spec.pufcc_y_plus": 0.99}}),
    json.dumps({"figures": {"spec.pufcc_y_plus": "high", "spec.pufcc_y_minus": 0.0}}),
    json.dumps({"figures": {"spec.pufcc_y_plus": 1.8, "spec.pufcc_y_minus": 0.0}}),
    json.dumps({"figures": {"spec.pufcc_y_plus": float("nan"), "spec.pufcc_y_minus": 0.0}}),
])
def test_outcomes_refuse_a_missing_or_garbled_report(text):
    with pytest.raises((ValueError, KeyError)):
        outcomes(text)
