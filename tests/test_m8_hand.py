# ==============================================================================
# test_m8_hand.py
# m8 bench n1x8_id_ua against eight kit fingers
# ==============================================================================

import os
from pathlib import Path

import pytest

from tests.cases import filled
from tests.runner import run, sim_figures
from toss.spicefig import figure, parse_figures, signoff_summary

ROOT = Path(__file__).resolve().parents[1]

CONFIG  = "signoff/devices.toml"
CORNER  = "tt_025C_1v80"
CELLS   = ["NM8_1X8", "NM8_2X4", "PM8_1X8", "PM8_2X4"]
FINGERS = 8

# bounds on bench / (8 x finger) - 1
# Measured with signoff sim at tt_025C_1v80 on 2026-12-19, the schematic netlist gives +0.00 %
# (1483 uA against 8 x 185.374 uA) and the extracted drain-end drawing -10.4 % (1329.1 uA). The
# loss is in the extracted wiring, about 430 ohm from each met1 strap to each finger, most of it
# licon1 on diffusion. Wiring can only lower the current, which is why the bounds are one-sided.
# The lower bound catches a halved current (-50 %) and leaves 4.6 % for the wiring to change.
# The upper bound catches a doubled current or one finger too many (+12.5 %).
LOWEST  = -0.15
HIGHEST = 0.01


# ---- Finger against bench ----------------------------------------------------

@pytest.fixture(scope="module")
def layout_built():
    """Fail, never skip, when the layouts or the configuration are missing."""
    missing = [c for c in CELLS if not (ROOT / "build/gds" / f"{c}.gds").is_file()]
    if missing:
        pytest.fail(f"build/gds has no {', '.join(missing)}: run `make layout` first")
    if not (ROOT / CONFIG).is_file():
        pytest.fail(f"{CONFIG} is missing")


def finger_id_ua(folder: Path) -> float:
    """Drain current in uA of one finger, from the kit's tt model."""
    pdk_root = os.environ.get("PDK_ROOT", "")
    lib = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        pytest.fail(f"no kit library at {lib}: set PDK_ROOT")

    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "finger.sp").write_text(filled("nfet_finger.sp", KIT_LIB=lib))
    done = run(["ngspice", "-b", "finger.sp"], folder, 120)
    assert done.returncode == 0, done.stdout + done.stderr
    return figure(done.stdout, "finger_id_ua")


def bench_n1x8_id_ua(folder: Path) -> float:
    """n1x8_id_ua in uA as signoff prints it for the m8 bench on the extracted netlist."""
    figures = sim_figures(ROOT, CONFIG, "m8", CORNER, folder)
    if "n1x8_id_ua" not in figures:
        pytest.fail(f"signoff sim printed no n1x8_id_ua: {figures}")
    return figures["n1x8_id_ua"]


def test_n1x8_is_eight_fingers(layout_built, tmp_path):
    # The bench prints magnitudes, so the sign is checked on the finger's own run.
    finger = finger_id_ua(tmp_path)
    assert finger > 0, "the finger's current flows out of its drain: sign swapped"

    bench = bench_n1x8_id_ua(tmp_path / "signoff")
    expected = FINGERS * finger
    assert bench > 0
    assert LOWEST < bench / expected - 1 < HIGHEST, (
        f"n1x8_id_ua = {bench} uA, 8 x finger = {expected} uA")


def test_finger_deck_placeholders_all_filled():
    text = filled("nfet_finger.sp", KIT_LIB="/kit/sky130.lib.spice")
    assert ".lib /kit/sky130.lib.spice tt\n" in text and "@" not in text
    with pytest.raises(KeyError, match="unfilled"):
        filled("nfet_finger.sp")
    with pytest.raises(KeyError, match="unknown"):
        filled("nfet_finger.sp", KIT_LIB="x", CORNER="tt")


# ---- Figure readers ----------------------------------------------------------

def test_parse_figures_reads_lines():
    text = "Note: header\nn1x8_id_ua = 1.4829927468e+03\n  x.y=-2\n"
    assert parse_figures(text) == {"n1x8_id_ua": 1482.9927468, "x.y": -2.0}


@pytest.mark.parametrize("line", ["n1x8_id_ua = ", "n1x8_id_ua = abc",
                                  "n1x8_id_ua = 1.2.3", "n1x8_id_ua = nan"])
def test_parse_figures_garbled_raises(line):
    with pytest.raises(ValueError):
        parse_figures(line)


def test_figure_missing_raises():
    with pytest.raises(ValueError):
        figure("n2x4_id_ua = 1483\n", "n1x8_id_ua")


def test_signoff_summary_reads_one_bench():
    out = "m8 tt_025C_1v80: n1x8_id_ua=1483, n_mismatch_pct=9.3e-13\nrow ...\n"
    lines = signoff_summary(out, "m8", "tt_025C_1v80")
    assert parse_figures(lines) == {"n1x8_id_ua": 1483.0, "n_mismatch_pct": 9.3e-13}


def test_signoff_summary_failed_run_has_no_figure():
    out = 'm8 tt_025C_1v80: ngspice: Too few parameters, see run.log\n'
    with pytest.raises(ValueError):
        figure(signoff_summary(out, "m8", "tt_025C_1v80"), "n1x8_id_ua")
    with pytest.raises(ValueError):
        signoff_summary("nothing\n", "m8", "tt_025C_1v80")
