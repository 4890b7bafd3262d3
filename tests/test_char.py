# ==============================================================================
# test_char.py
# The characteriser's choices, limits and failures
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from toss.char import __main__ as char
from toss.char import buffers, plan, puf
from toss.char.ngspice import Corner, SimError, run

ROOT  = Path(__file__).resolve().parents[1]
SS    = Corner("ss_100C_1v60", "ss", 1.6, 100)
TT    = Corner("tt_025C_1v80", "tt", 1.8, 25)
CELLS = {cell.name: cell for cell in plan.CELLS}


# ---- Stated figures ---------------------------------------------------------------

def test_residual_offset_by_hand():
    # P sqrt(2 pi) / 64 sigma, for P = 1e-6 and sigma = 3443.7 nA: 2.5066e-6 / 64 x 3443.7
    assert puf.residual_na(3443.7) == pytest.approx(1.3488e-4, rel=1e-3)
    assert plan.PROBABILITY == 1e-6 and plan.BITS == 32


def test_corners_are_the_locked_ones():
    names = [corner.name for corner in char.corners(ROOT / "signoff/toss.limits.toml")]
    assert names == ["tt_025C_1v80", "ss_100C_1v60"]
    assert set(plan.SIGMA_NA) == set(names)


def test_straight_ramp_of_a_slew():
    assert buffers.ramp_ns(0.06) == pytest.approx(0.1)


# ---- Worst side state --------------------------------------------------------------

def test_worst_takes_the_greater_in_either_order():
    low = [[1.0, 5.0], [2.0, 2.0]]
    high = [[3.0, 4.0], [2.5, 1.0]]
    expected = [[3.0, 5.0], [2.5, 2.0]]
    assert char._worst([low, high]) == expected
    assert char._worst([high, low]) == expected


# ---- PUF extrapolation ---------------------------------------------------------------

TAU  = 150e-12
RISE = 900e-12
FALL = 850e-12


def point(corner, error=0.0, taus=(TAU, TAU), minus_shift=0.0):
    """Figures of one table point whose delays follow t0 + tau ln(1/offset) exactly.

    error is the flip estimate less the true flip point, so the plus runs sit at d + error."""
    figures = {"flip_na": -60.0}
    for tag, offset in puf.run_offsets(corner).items():
        for side, sign, tau in (("plus", 1, taus[0]), ("minus", -1, taus[1])):
            figures[f"{tag}_{side}_offset_na"] = offset
            shift = minus_shift if side == "minus" else 0.0
            for event, t0 in (("rise", RISE), ("fall", FALL)):
                figures[f"{tag}_{side}_{event}_delay"] = t0 + shift + tau * math.log(1 / (offset + sign * error))
                figures[f"{tag}_{side}_{event}_slew"] = 400e-12 + shift
    return figures


def exact(corner, t0=RISE):
    return t0 + TAU * math.log(1 / puf.residual_na(plan.SIGMA_NA[corner.name]))


def puf_done(corner, **changes):
    done = {("caps",): {"cap_EQ_rise": 8e-15, "cap_EQ_fall": 8e-15}, ("puf",): {}}
    for i, j in puf.points():
        done[("puf",)].update({puf.prefix(i, j) + name: value for name, value in point(corner, **changes).items()})
    return done


def middle_leverage(corner):
    xs = [math.log(1 / offset) for offset in puf.offsets_na(plan.SIGMA_NA[corner.name])]
    mean = sum(xs) / 3
    return 1 / 3 + (sorted(xs)[1] - mean) ** 2 / sum((x - mean) ** 2 for x in xs)


def test_extrapolation_of_an_exact_log_law_gives_its_value():
    result = puf.extrapolate(point(SS), SS, "test")
    for side in puf.SIDES:
        assert result[f"max_{side}_rise_delay"] == pytest.approx(exact(SS), rel=1e-9)
        assert result[f"max_{side}_fall_delay"] == pytest.approx(exact(SS, FALL), rel=1e-9)
        assert result[f"tau_{side}_rise"] == pytest.approx(TAU, rel=1e-9)


@pytest.mark.parametrize("tau_minus", [TAU, 1.01 * TAU])
def test_regression_recovers_a_known_flip_error(tau_minus):
    offsets = [300.0, 100.0, 30.0]
    plus = [RISE + TAU * math.log(1 / (d + 1.5)) for d in offsets]
    minus = [RISE + 20e-12 + tau_minus * math.log(1 / (d - 1.5)) for d in offsets]
    assert puf.flip_error(offsets, plus, minus, (TAU + tau_minus) / 2) == pytest.approx(1.5, rel=5e-3)


def test_a_corrected_flip_error_leaves_the_extrapolation_exact():
    # The error is a share of the smallest offset, so that the case keeps its size when sigma moves.
    error = 0.09 * min(puf.offsets_na(plan.SIGMA_NA[SS.name]))
    result = puf.extrapolate(point(SS, error=error), SS, "test")
    assert result["flip_error_na"] == pytest.approx(error, rel=5e-3)
    assert result["flip_na"] == pytest.approx(-60 - error, abs=2e-3)
    assert result["max_plus_rise_delay"] == pytest.approx(exact(SS), abs=0.5e-12)
    assert result["max_minus_fall_delay"] == pytest.approx(exact(SS, FALL), abs=0.5e-12)


@pytest.mark.parametrize("factor, fails", [(0.99, False), (1.01, True)])
def test_a_middle_point_off_the_line_fails_past_the_tolerance(factor, fails):
    # both sides move alike, so that the flip error stays 0
    figures = point(SS)
    bend = factor * plan.FIT_TOLERANCE * TAU / (1 - middle_leverage(SS))
    for side in puf.SIDES:
        figures[f"d1_{side}_rise_delay"] += bend
    if fails:
        with pytest.raises(SystemExit, match="not on t0"):
            puf.extrapolate(figures, SS, "test")
    else:
        result = puf.extrapolate(figures, SS, "test")
        assert result["fit_residual_plus_rise"] == pytest.approx(factor * plan.FIT_TOLERANCE * TAU, rel=1e-6)


@pytest.mark.parametrize("taus", [(1.006 * TAU, TAU), (TAU, 1.006 * TAU)])
def test_unequal_taus_fail_in_either_order(taus):
    with pytest.raises(SystemExit, match="tau of the rise differs"):
        puf.extrapolate(point(SS, taus=taus), SS, "test")


def test_taus_within_the_tolerance_pass():
    result = puf.extrapolate(point(SS, taus=(1.004 * TAU, TAU)), SS, "test")
    assert result["tau_plus_rise"] == pytest.approx(1.004 * TAU, rel=1e-4)
    assert result["flip_error_na"] == pytest.approx(0, abs=1e-4)


def test_a_delay_that_falls_with_the_offset_fails():
    with pytest.raises(SystemExit, match="does not grow"):
        puf.extrapolate(point(SS, taus=(-TAU, -TAU)), SS, "test")


def test_a_missing_crossing_fails():
    figures = point(SS)
    del figures["d2_minus_fall_delay"]
    smallest = min(puf.offsets_na(plan.SIGMA_NA[SS.name]))
    with pytest.raises(SystemExit, match=f"minus run at {smallest:.4g} nA has no fall delay"):
        puf.extrapolate(figures, SS, "test")


@pytest.mark.parametrize("share, fails", [(0.2, False), (0.3, True)])
def test_a_flip_estimate_far_off_fails(share, fails):
    figures = point(SS, error=share * min(puf.offsets_na(plan.SIGMA_NA[SS.name])))
    if fails:
        with pytest.raises(SystemExit, match="flip estimate is off"):
            puf.extrapolate(figures, SS, "test")
    else:
        puf.extrapolate(figures, SS, "test")


def test_slow_corner_tables_hold_the_extrapolated_delays_on_the_right_edges():
    result, summary = char.puf_cell(CELLS["PUFCC_X1"], SS, puf_done(SS, minus_shift=30e-12))
    q, qb = result["arcs"][("EQ", "Q")], result["arcs"][("EQ", "QB")]
    assert summary["case"] == "max"
    assert q["cell_rise"][0][0] == pytest.approx(1e9 * exact(SS))
    assert q["cell_fall"][1][1] == pytest.approx(1e9 * exact(SS, FALL + 30e-12))
    assert qb["cell_rise"][0][1] == pytest.approx(1e9 * exact(SS, RISE + 30e-12))
    assert qb["cell_fall"][1][0] == pytest.approx(1e9 * exact(SS, FALL))
    assert q["rise_transition"][0][0] == pytest.approx(0.4)
    assert qb["rise_transition"][0][0] == pytest.approx(0.43)
    assert char.window_ns(summary) == pytest.approx(1e9 * exact(SS, RISE + 30e-12))


def test_typical_corner_takes_the_typical_case():
    result, summary = char.puf_cell(CELLS["PUFCC_X1"], TT, puf_done(TT))
    assert summary["case"] == "typ"
    assert result["arcs"][("EQ", "Q")]["cell_rise"][0][0] == pytest.approx(
        1e9 * (RISE + TAU * math.log(1 / (plan.TYPICAL_SIGMAS * plan.SIGMA_NA[TT.name]))))


def test_the_header_states_the_window_once_and_its_offsets():
    _, summary = char.puf_cell(CELLS["PUFCC_X1"], SS, puf_done(SS))
    _, sa_summary = char.puf_cell(CELLS["PUFSA_X1"], SS, sa_done(SS))
    header = " ".join(char.preamble(SS, {"PUFCC_X1": summary, "PUFSA_X1": sa_summary}))
    found = re.findall(r"Minimum evaluation window\b.*?(\d+\.\d+) ns", header)
    assert found == [f"{1e9 * exact(SS):.3f}"]
    offsets = puf.offsets_na(plan.SIGMA_NA[SS.name])
    assert "extrapolated" in header and f"{offsets[0]:.4g}, {offsets[1]:.4g} and {offsets[2]:.4g} nA" in header


# ---- Minimum evaluation window --------------------------------------------------------

WINDOW_S = 3.051e-9
DELAYS   = [f"max_{side}_{event}_delay" for event in puf.EVENTS for side in puf.SIDES]


def moved(table: dict, key: str, first: bool) -> dict:
    rest = {name: value for name, value in table.items() if name != key}
    return {key: table[key], **rest} if first else {**rest, key: table[key]}


def unequal_summary(point: str, delay: str, first: bool) -> dict:
    """The ss summary with every delay unequal and under 2.8 ns, but WINDOW_S at one point and name."""
    _, summary = char.puf_cell(CELLS["PUFCC_X1"], SS, puf_done(SS))
    points = summary["points"]
    for k, key in enumerate(points):
        extrapolated = [name for name in points[key] if name.startswith("max_") and name.endswith("_delay")]
        assert sorted(extrapolated) == sorted(DELAYS)
        for m, name in enumerate(DELAYS):
            points[key][name] = (2.7 + 0.02 * k + 0.004 * m) * 1e-9
    points[point][delay] = WINDOW_S

    # the greatest met first or last, among the points and within its point
    points[point] = moved(points[point], delay, first)
    summary["points"] = moved(points, point, first)
    return summary


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
@pytest.mark.parametrize("point, delay", [
    ("1_0", "max_plus_rise_delay"),    # Q rising, off point 0_0
    ("0_0", "max_minus_rise_delay"),   # QB rising
    ("0_0", "max_plus_fall_delay"),    # QB falling
    ("1_1", "max_minus_fall_delay"),   # Q falling
    ("0_1", "max_minus_rise_delay"),   # QB rising, as in the committed ss Liberty
])
def test_the_window_is_the_greatest_delay(point, delay, first):
    summary = unequal_summary(point, delay, first)
    assert list(summary["points"]).index(point) == (0 if first else 3)
    assert char.window_ns(summary) == 1e9 * WINDOW_S


# ---- PUFSA_X1: falls only, the winner's dip ----------------------------------------

SA      = plan.PUFSA
SA_FALL = 1100e-12
DIP_V   = 0.82


def sa_point(corner, error=0.0, taus=(TAU, TAU), minus_shift=0.0, dip_v=DIP_V):
    """Figures of one PUFSA_X1 point: the losing output's fall on t0 + tau ln(1/offset) exactly."""
    figures = {"flip_na": 35.0}
    for tag, offset in puf.run_offsets(corner, SA).items():
        for side, sign, tau in (("plus", 1, taus[0]), ("minus", -1, taus[1])):
            shift = minus_shift if side == "minus" else 0.0
            figures[f"{tag}_{side}_offset_na"] = offset
            figures[f"{tag}_{side}_fall_delay"] = SA_FALL + shift + tau * math.log(1 / (offset + sign * error))
            figures[f"{tag}_{side}_fall_slew"] = 160e-12 + shift
            figures[f"{tag}_{side}_winner_low_v"] = dip_v
    return figures


def sa_exact(corner, t0=SA_FALL):
    return t0 + TAU * math.log(1 / puf.residual_na(SA.sigma_na[corner.name]))


def sa_done(corner, **changes):
    done = {("caps",): {"cap_PRE_N_rise": 1.7e-15, "cap_PRE_N_fall": 1.8e-15,
                        "cap_CLK_rise": 1.1e-15, "cap_CLK_fall": 1.0e-15}, ("puf",): {}}
    for i, j in puf.points():
        done[("puf",)].update({puf.prefix(i, j) + name: value
                               for name, value in sa_point(corner, **changes).items()})
    return done


def test_sa_extrapolation_of_an_exact_log_law_gives_its_value():
    result = puf.extrapolate(sa_point(SS), SS, "test", SA)
    for side in puf.SIDES:
        assert result[f"max_{side}_fall_delay"] == pytest.approx(sa_exact(SS), rel=1e-9)
        assert f"max_{side}_rise_delay" not in result
    assert result["winner_low_v"] == DIP_V


def test_sa_offsets_are_its_own():
    assert puf.offsets_na(4000.0, SA) == pytest.approx([4.0, 4000 / 3000, 0.4])
    assert puf.offsets_na(4000.0) == pytest.approx([40.0, 4000 / 300, 4.0])


@pytest.mark.parametrize("share, fails", [(0.351, False), (0.349, True)])
def test_a_winner_that_dips_through_the_threshold_fails(share, fails):
    figures = sa_point(SS)
    figures["d2_minus_winner_low_v"] = share * SS.vdd
    if fails:
        smallest = min(puf.offsets_na(SA.sigma_na[SS.name], SA))
        with pytest.raises(SystemExit, match=f"minus run at {smallest:.4g} nA dips to 0.5584 V, through the 35 %"):
            puf.extrapolate(figures, SS, "test", SA)
    else:
        assert puf.extrapolate(figures, SS, "test", SA)["winner_low_v"] == pytest.approx(share * SS.vdd)


@pytest.mark.parametrize("name, what", [("d0_plus_winner_low_v", "least winning voltage"),
                                        ("d1_minus_fall_delay", "fall delay"),
                                        ("d2_plus_fall_slew", "fall slew")])
def test_sa_a_missing_figure_fails(name, what):
    figures = sa_point(SS)
    del figures[name]
    with pytest.raises(SystemExit, match=f"has no {what}, it had not resolved {SA.run_ns[SS.name]:g} ns after CLK rose"):
        puf.extrapolate(figures, SS, "test", SA)


def test_sa_a_garbled_figure_fails(tmp_path):
    with pytest.raises(ValueError, match="no number"):
        run(echo_deck("fig: p00_d0_plus_winner_low_v = 0.8.2"), tmp_path, ["p00_d0_plus_winner_low_v"])


@pytest.mark.parametrize("share, fails", [(0.2, False), (0.3, True)])
def test_sa_a_flip_estimate_far_off_fails(share, fails):
    figures = sa_point(SS, error=share * min(puf.offsets_na(SA.sigma_na[SS.name], SA)))
    if fails:
        with pytest.raises(SystemExit, match="flip estimate is off"):
            puf.extrapolate(figures, SS, "test", SA)
    else:
        result = puf.extrapolate(figures, SS, "test", SA)
        assert result["flip_error_na"] == pytest.approx(share * min(puf.offsets_na(SA.sigma_na[SS.name], SA)),
                                                        rel=0.05)


@pytest.mark.parametrize("taus, fails", [((1.006 * TAU, TAU), True), ((TAU, 1.006 * TAU), True),
                                         ((1.004 * TAU, TAU), False), ((TAU, 1.004 * TAU), False)])
def test_sa_unequal_taus_fail_in_either_order(taus, fails):
    if fails:
        with pytest.raises(SystemExit, match="tau of the fall differs"):
            puf.extrapolate(sa_point(SS, taus=taus), SS, "test", SA)
    else:
        puf.extrapolate(sa_point(SS, taus=taus), SS, "test", SA)


@pytest.mark.parametrize("factor, fails", [(0.99, False), (1.01, True)])
def test_sa_a_middle_point_off_the_line_fails_past_the_tolerance(factor, fails):
    xs = [math.log(1 / offset) for offset in puf.offsets_na(SA.sigma_na[SS.name], SA)]
    mean = sum(xs) / 3
    leverage = 1 / 3 + (sorted(xs)[1] - mean) ** 2 / sum((x - mean) ** 2 for x in xs)
    figures = sa_point(SS)
    for side in puf.SIDES:
        figures[f"d1_{side}_fall_delay"] += factor * plan.FIT_TOLERANCE * TAU / (1 - leverage)
    if fails:
        with pytest.raises(SystemExit, match="fall delays are not on t0"):
            puf.extrapolate(figures, SS, "test", SA)
    else:
        result = puf.extrapolate(figures, SS, "test", SA)
        assert result["fit_residual_minus_fall"] == pytest.approx(factor * plan.FIT_TOLERANCE * TAU, rel=1e-6)


def test_sa_tables_hold_the_falls_on_the_right_outputs():
    result, summary = char.puf_cell(CELLS["PUFSA_X1"], SS, sa_done(SS, minus_shift=30e-12))
    q, qb = result["arcs"][("CLK", "Q")], result["arcs"][("CLK", "QB")]
    assert summary["case"] == "max"
    assert q["type"] == qb["type"] == "rising_edge" and q["sense"] == ""
    assert not {"cell_rise", "rise_transition"} & (set(q) | set(qb))
    assert q["cell_fall"][1][1] == pytest.approx(1e9 * sa_exact(SS, SA_FALL + 30e-12))
    assert qb["cell_fall"][1][1] == pytest.approx(1e9 * sa_exact(SS))
    assert q["fall_transition"][0][1] == pytest.approx(0.19)
    assert qb["fall_transition"][0][1] == pytest.approx(0.16)
    assert result["caps"] == {"PRE_N": (1.7e-15, 1.8e-15), "CLK": (1.1e-15, 1.0e-15)}


def test_sa_typical_corner_takes_the_typical_case():
    result, _ = char.puf_cell(CELLS["PUFSA_X1"], TT, sa_done(TT))
    assert result["arcs"][("CLK", "QB")]["cell_fall"][0][0] == pytest.approx(
        1e9 * (SA_FALL + TAU * math.log(1 / (plan.TYPICAL_SIGMAS * SA.sigma_na[TT.name]))))


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
@pytest.mark.parametrize("point, name", [("0_1", "max_plus_fall_delay"), ("1_0", "max_minus_fall_delay")])
def test_sa_the_window_is_the_greatest_fall(point, name, first):
    _, summary = char.puf_cell(CELLS["PUFSA_X1"], SS, sa_done(SS))
    for k, key in enumerate(summary["points"]):
        for m, delay in enumerate(("max_plus_fall_delay", "max_minus_fall_delay")):
            summary["points"][key][delay] = (1.2 + 0.02 * k + 0.004 * m) * 1e-9
    summary["points"][point][name] = 1.414e-9
    summary["points"][point] = moved(summary["points"][point], name, first)
    summary["points"] = moved(summary["points"], point, first)
    assert char.window_ns(summary) == pytest.approx(1.414)


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
def test_the_least_winner_voltage_is_stated(first):
    _, summary = char.puf_cell(CELLS["PUFSA_X1"], SS, sa_done(SS))
    for k, key in enumerate(summary["points"]):
        summary["points"][key]["winner_low_v"] = 0.83 + 0.01 * k
    summary["points"]["1_1"]["winner_low_v"] = 0.8176
    summary["points"] = moved(summary["points"], "1_1", first)
    assert char.winner_low_v(summary) == 0.8176
    header = " ".join(char.preamble(SS, {"PUFCC_X1": char.puf_cell(CELLS["PUFCC_X1"], SS, puf_done(SS))[1],
                                         "PUFSA_X1": summary}))
    assert "winning output dips to 51.1 % of vdd" in header


@pytest.mark.parametrize("dip_v, said", [(0.72, "below the library's 50 % and 80 % thresholds."),
                                         (0.82, "below the library's 80 % threshold."),
                                         (1.3, "(its least value in any run). Each delay")])
def test_the_header_names_the_thresholds_that_the_winner_crosses(dip_v, said):
    _, summary = char.puf_cell(CELLS["PUFCC_X1"], SS, puf_done(SS))
    _, sa_summary = char.puf_cell(CELLS["PUFSA_X1"], SS, sa_done(SS, dip_v=dip_v))
    header = " ".join(char.preamble(SS, {"PUFCC_X1": summary, "PUFSA_X1": sa_summary}))
    assert said in header


def test_the_header_states_the_sa_window_once_under_its_own_name():
    _, summary = char.puf_cell(CELLS["PUFCC_X1"], SS, puf_done(SS))
    _, sa_summary = char.puf_cell(CELLS["PUFSA_X1"], SS, sa_done(SS))
    header = " ".join(char.preamble(SS, {"PUFCC_X1": summary, "PUFSA_X1": sa_summary}, ["PUFSA_X1"]))
    found = re.findall(r"minimum evaluation window of PUFSA_X1\b.*?(\d+\.\d+) ns", header)
    assert found == [f"{1e9 * sa_exact(SS):.3f}"]
    assert "The netlist of PUFSA_X1 is the schematic's" in header
    offsets = puf.offsets_na(SA.sigma_na[SS.name], SA)
    assert f"at the flip point plus and minus {offsets[0]:.4g}, {offsets[1]:.4g} and {offsets[2]:.4g} nA" in header


def test_a_schematic_netlist_is_told_from_an_extraction(tmp_path):
    schematic, extracted = tmp_path / "a.spice", tmp_path / "b.spice"
    schematic.write_text("** sch_path: /x/PUFSA_X1.sch\n.subckt PUFSA_X1 PRE_N CLK Q QB VPWR VGND\n.ends\n")
    extracted.write_text("* PUFSA_X1, extracted by Magic\n.subckt PUFSA_X1 PRE_N CLK Q QB VPWR VGND\n.ends\n")
    assert char.schematic(schematic) and not char.schematic(extracted)


# ---- The PUFSA_X1 deck --------------------------------------------------------------

def test_sa_deck_precharges_then_clocks():
    order = ["PRE_N", "CLK", "Q", "QB", "VPWR", "VGND"]
    text = puf.arc_deck(CELLS["PUFSA_X1"], order, TT, Path("PUFSA_X1.spice"))
    assert "Xdut p_pre_n p_clk p_q p_qb vpwr 0 PUFSA_X1" in text
    assert "VPRE_N p_pre_n 0 pwl(0 0 1.5n 0 1.58333n 1.8)" in text
    assert "VCLK p_clk 0 pwl(0 0 2.0n 0 2.08333n 1.8)" in text
    assert "alter @VCLK[pwl] = [ 0 0 2.0n 0 2.41667n 1.8 ]" in text
    # three windows a point, each later one from the estimate before it
    assert text.count("let flip_next = flip_na + 10") == 8
    assert "trig v(p_clk) val=0.9 rise=1 targ v(p_qb) val=0.36 fall=last" in text
    assert "meas tran winner_low min v(p_q) from=2n" in text
    assert "rise_delay" not in text


# ---- Missing or garbled input --------------------------------------------------------

def echo_deck(*lines):
    return "\n".join(["* echo", "V1 a 0 1", "R1 a 0 1k", ".control", "op", *[f"echo {line}" for line in lines], ".endc", ".end", ""])


def test_run_returns_the_figures(tmp_path):
    assert run(echo_deck("fig: a = 1.5", "b = 2"), tmp_path, ["a"]) == {"a": 1.5}


def test_run_without_a_needed_figure_fails(tmp_path):
    with pytest.raises(SimError, match="no figure b"):
        run(echo_deck("fig: a = 1.5"), tmp_path, ["a", "b"])


def test_run_with_a_garbled_figure_fails(tmp_path):
    with pytest.raises(ValueError, match="no number"):
        run(echo_deck("fig: a = 1.5x"), tmp_path, ["a"])


def test_run_with_a_failed_measure_fails(tmp_path):
    with pytest.raises(SimError, match="failed"):
        run(echo_deck("meas tran a when v(x)=1 failed!", "fig: a = 1"), tmp_path, ["a"])


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text(".subckt OTHER A Y VPWR VGND\n.ends\n")
    with pytest.raises(ValueError, match="no .subckt OBUF_X2"):
        buffers.ports(netlist, "OBUF_X2")


def test_lef_without_a_size_fails(tmp_path):
    lef = tmp_path / "x.lef"
    lef.write_text("MACRO X\n  CLASS CORE ;\nEND X\n")
    with pytest.raises(ValueError, match="no SIZE"):
        char.lef_area(lef, "X")


def test_lef_area_of_a_committed_cell():
    assert char.lef_area(ROOT / "lef/OBUF_X2.lef", "OBUF_X2") == pytest.approx(7.36 * 2.72)


# ---- Settled outputs ----------------------------------------------------------------

@pytest.mark.parametrize("name, value, fails", [
    ("out_low_0_0", 0.159, False), ("out_low_0_0", 0.161, True),
    ("out_high_6_6", 1.441, False), ("out_high_6_6", 1.439, True),
])
def test_an_unsettled_output_fails(name, value, fails):
    figures = {"out_low_0_0": 0.0, "out_high_6_6": 1.6, name: value}
    if fails:
        with pytest.raises(SystemExit, match="not settled"):
            char.settled(CELLS["EVDRV_X2"], SS, figures)
    else:
        char.settled(CELLS["EVDRV_X2"], SS, figures)
