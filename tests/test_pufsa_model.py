# ==============================================================================
# test_pufsa_model.py
# PUFSA_X1's Verilog model against the forced outcomes
# ==============================================================================

import json
import math
import re
from pathlib import Path

import pytest

from tests.runner import icarus_states

ROOT    = Path(__file__).resolve().parents[1]
REPORT  = ROOT / "build/signoff/toss/report.json"
MODELS  = ["TILE_PUFSA", "PUFSA_X1", "OBUF_X2", "TAPCAP"]
CORNERS = 2
ROWS    = ((1, "pufsa_y_plus"), (0, "pufsa_y_minus"))

BENCH = """\
`timescale 1ns / 1ps
module tb;
  reg pre_n, clk;
  wire q, qb, y;
  supply1 vpwr;
  supply0 vgnd;
  TILE_PUFSA #(.RESPONSE(1'b@RESPONSE@)) dut (.PRE_N(pre_n), .CLK(clk), .Q(q), .QB(qb), .Y(y),
                                           .VPWR(vpwr), .VGND(vgnd));
  initial begin
    // Nonblocking, so that the models are already waiting when the inputs leave x at time 0.
    pre_n <= 1'b0;
    clk <= 1'b0;
@STEPS@
    $finish;
  end
endmodule
"""

SHOW = '$display("{0} y=%b q=%b qb=%b", y, q, qb);'

# the sequence of benches/force_pufsa.sp, each step after the delay before it in ns
FORCED = [
    (1.9,  SHOW.format("precharged")),
    (0.1,  "pre_n = 1'b1;"),
    (5.0,  SHOW.format("gap")),
    (0.05, "clk = 1'b1;"),
    (11.5, SHOW.format("read")),
    (0.1,  "clk = 1'b0;"),
    (0.1,  "pre_n = 1'b0;"),
    (1.0,  SHOW.format("restored")),
]

# PRE_N falls while CLK is still high
OVERLAP = FORCED[:5] + [
    (0.1,  "pre_n = 1'b0;"),
    (1.0,  SHOW.format("overlap")),
    (0.1,  "clk = 1'b0;"),
    (1.0,  SHOW.format("restored")),
]

PRECHARGED = {"y": "1", "q": "1", "qb": "1"}


def fraction(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or not -0.05 <= value <= 1.05:
        raise ValueError(f"{name} is not a fraction of vdd in the report: {value!r}")
    return float(value)


def outcomes(text: str) -> dict[int, set[str]]:
    """{RESPONSE: outcomes of Y over both corners} from signoff's report: +Ioff stands for 1, -Ioff for 0.

    The figure of a row is its worst corner, so both corners are read from the row's note, which
    gives the least and the greatest value. A row measured only on the schematic has its figure
    under spec.ROW.schematic, which is refused, so that only the extracted tile counts.
    """
    report = json.loads(text)
    figures = report["figures"]
    notes = report["checks"]["spec"]["notes"]
    found = {}
    for response, row in ROWS:
        figure = fraction(f"spec.{row}", figures.get(f"spec.{row}"))
        lines = [n for n in notes if isinstance(n, str) and n.startswith(f"stretch row {row},")]
        match = re.search(r"; (\d+) values from (\S+) to (\S+)$", lines[0]) if len(lines) == 1 else None
        if match is None or int(match[1]) != CORNERS:
            raise ValueError(f"no note of {row} with its {CORNERS} corners in the report: {lines!r}")
        values = [fraction(row, float(v)) for v in match.group(2, 3)]

        # The note rounds to five digits.
        if not min(values) - 1e-4 <= figure <= max(values) + 1e-4:
            raise ValueError(f"spec.{row} = {figure} lies outside its note's {values}")
        found[response] = {"1" if v > 0.5 else "0" for v in values}
    return found


def model(response: int, steps: list[tuple[float, str]], folder: Path) -> dict[str, dict[str, str]]:
    folder.mkdir(parents=True, exist_ok=True)
    lines = "\n".join(f"    #{delay} {statement}" for delay, statement in steps)
    names = [s.split('"')[1].split()[0] for _, s in steps if s.startswith("$display")]
    return icarus_states(folder, BENCH.replace("@RESPONSE@", str(response)).replace("@STEPS@", lines),
                         [ROOT / "verilog" / f"{m}.v" for m in MODELS], names)


# ---- Model against the extracted tile ------------------------------------------

@pytest.mark.after_signoff
@pytest.mark.parametrize("response", [0, 1])
def test_model_gives_the_forced_outcome(tmp_path, response):
    if not REPORT.is_file():
        pytest.fail(f"no {REPORT}: run `signoff run signoff/toss.toml` first")
    expected = outcomes(REPORT.read_text())[response]
    read = model(response, FORCED, tmp_path)["read"]
    assert {read["y"]} == expected
    assert (read["q"], read["qb"]) == (str(response), str(1 - response))


# ---- Model alone ----------------------------------------------------------------

@pytest.mark.parametrize("response", [0, 1])
def test_model_is_precharged_outside_evaluation(tmp_path, response):
    states = model(response, FORCED, tmp_path)
    for name in ("precharged", "gap", "restored"):
        assert states[name] == PRECHARGED, name


@pytest.mark.parametrize("response", [0, 1])
def test_model_is_unknown_when_precharged_while_clocked(tmp_path, response):
    states = model(response, OVERLAP, tmp_path)
    assert states["overlap"] == {"y": "x", "q": "x", "qb": "x"}
    assert states["restored"] == PRECHARGED


# ---- Reading the report -----------------------------------------------------------

def report(plus=(1.0, 1.0, 1.0), minus=(1.6e-7, 1.6e-7, 2.6e-6), count=2) -> str:
    """A report of signoff's form: each row's figure, and its note with the least and greatest."""
    notes = []
    for row, bound, (figure, low, high) in (("pufsa_y_plus", "at least", plus),
                                            ("pufsa_y_minus", "at most", minus)):
        notes.append(f"stretch row {row}, met: {figure:g} of vdd ({bound} 0.5) at tt_025C_1v80; "
                     f"{count} values from {low:.5g} to {high:.5g}")
    figures = {"spec.pufsa_y_plus": plus[0], "spec.pufsa_y_minus": minus[0]}
    return json.dumps({"figures": figures, "checks": {"spec": {"notes": notes}}})


def test_outcomes_read_both_corners():
    assert outcomes(report()) == {1: {"1"}, 0: {"0"}}


def test_outcomes_keep_corners_that_disagree():
    assert outcomes(report(plus=(0.3, 0.3, 1.0)))[1] == {"0", "1"}
    assert outcomes(report(minus=(0.9, 1e-7, 0.9)))[0] == {"0", "1"}


def test_outcomes_take_the_note_in_either_order():
    text = report(plus=(0.3, 1.0, 0.3))
    assert outcomes(text)[1] == {"0", "1"}


@pytest.mark.parametrize("value, outcome", [(0.501, "1"), (0.499, "0")])
def test_outcomes_split_at_half_vdd(value, outcome):
    assert outcomes(report(plus=(value, value, value)))[1] == {outcome}


@pytest.mark.parametrize("value", [-0.051, 1.051])
def test_outcomes_refuse_a_value_just_past_the_rails(value):
    with pytest.raises(ValueError):
        outcomes(report(plus=(value, value, value)))


GOOD = json.loads(report())


@pytest.mark.parametrize("text", [
    "",
    "{",
    json.dumps({"figures": {}}),
    json.dumps({**GOOD, "figures": {"spec.pufsa_y_plus": 1.0}}),
    json.dumps({**GOOD, "figures": {"spec.pufsa_y_plus": "high", "spec.pufsa_y_minus": 0.0}}),
    json.dumps({**GOOD, "figures": {"spec.pufsa_y_plus": float("nan"), "spec.pufsa_y_minus": 0.0}}),
    json.dumps({**GOOD, "figures": {"spec.pufsa_y_plus": True, "spec.pufsa_y_minus": 0.0}}),
    json.dumps({**GOOD, "checks": {"spec": {"notes": []}}}),
    json.dumps({**GOOD, "checks": {"spec": {"notes": GOOD["checks"]["spec"]["notes"] * 2}}}),
    report(count=1),
    report(plus=(1.0, 0.99, 0.995)),
    report().replace("values from 1 to 1", "values from 1 to high"),
    report().replace("; 2 values from 1 to 1", ""),
    report().replace('y_plus"', 'y_plus.schematic"').replace('y_minus"', 'y_minus.schematic"'),
])
def test_outcomes_refuse_a_missing_or_garbled_report(text):
    with pytest.raises((ValueError, KeyError)):
        outcomes(text)
