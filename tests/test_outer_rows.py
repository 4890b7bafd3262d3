# ==============================================================================
# test_outer_rows.py
# Kit DRC on row cells in outer rows
# ==============================================================================

import math
import os
import re
import xml.etree.ElementTree as ET
from pathlib import Path

import gdstk
import pytest

from tests.cases import outer_rows
from tests.cases.outer_rows import GRID, HEIGHT, ArrangementError, write
from tests.runner import run
from toss.cells import rows

CELLS         = sorted(rows.CELLS)
KIT_DECK      = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
KIT_CELL      = "sky130_fd_sc_hd__nand2_1"
RUN_TIMEOUT_S = 300

# One rule of each section the deck is asked to run. A section that did not run declares none
# of its rules, so a clean report could otherwise hide it.
SECTIONS = {"feol": "nsdm.2", "beol": "m1.2", "offgrid": "nsdm_OFFGRID"}

NECK = ("the kit's tap draws its implants 0.19 um past its rails and ours stop on the cell "
        "boundary, so a 0.19 um neck is left at each junction with it on a row with no row beyond. "
        "No drawing inside the boundary can close it, and signoff's abutment check never builds "
        "such a row")

# outer-row results that are known to be wrong, as (neighbours, cell): (rules flagged, reason)
KNOWN_MISSES = {
    ("tap", "EVDRV_X2"): ({"nsdm.2", "psdm.2"}, NECK),
    ("tap", "OBUF_X2"):  ({"nsdm.2", "psdm.2"}, NECK),
    ("tap", "PUFCC_X1"): ({"nsdm.2", "psdm.2"}, NECK),
    ("tap", "PUFSA_X1"): ({"nsdm.2", "psdm.2"}, NECK),
    ("tap", "TIE"):      ({"nsdm.2", "psdm.2"}, NECK),
    ("tap", "TAPCAP"):   ({"nsdm.2", "psdm.2"}, NECK),
}

VALUE = re.compile(r"^(edge-pair|edge|polygon|box|text): \(.+\)$")


# ---- Kit deck and its report -------------------------------------------------

def markers(report: Path, top: str) -> dict[str, list[str]]:
    """Markers of a KLayout report, rule to values. Anything not understood raises."""
    if not report.is_file():
        raise ValueError(f"the deck wrote no report {report}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as error:
        raise ValueError(f"report {report} is not readable: {error}") from error

    if root.tag != "report-database" or root.findtext("top-cell") != top:
        raise ValueError(f"report {report} is not a report on {top}")
    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise ValueError(f"report {report} has no categories or no items")

    rules = {c.findtext("name") for c in categories.iter("category")}
    for section, rule in SECTIONS.items():
        if rule not in rules:
            raise ValueError(f"report {report} holds no {rule}, so {section} did not run")

    # item by item
    found = {}
    for item in items:
        named = item.findall("category")
        values = [v.text or "" for v in item.iterfind("values/value")]
        if item.tag != "item" or len(named) != 1 or not values:
            raise ValueError(f"report {report}: item not understood: {ET.tostring(item)[:200]}")
        rule = (named[0].text or "").strip().strip("'")
        if rule not in rules or not all(VALUE.match(v) for v in values):
            raise ValueError(f"report {report}: marker not understood: {rule} {values}")
        found.setdefault(rule, []).extend(values)
    return found


def kit_drc(tmp_path: Path, cell: str, beside: str) -> dict[str, list[str]]:
    gds, top = write(cell, tmp_path, beside)
    report = tmp_path / f"{top}.lyrdb"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    deck = Path(pdk) / KIT_DECK
    assert deck.is_file(), f"kit deck {deck} does not exist"

    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
           "-rd", f"top_cell={top}", "-rd", f"topcell={top}", "-rd", "thr=1", "-rd", "threads=1",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"]
    done = run(cmd, tmp_path, RUN_TIMEOUT_S)
    log = done.stdout[-2000:] + done.stderr[-2000:]
    assert done.returncode == 0, f"kit deck exited {done.returncode}: {log}"
    return markers(report, top)


def summary(found):
    return {rule: (len(values), values[0]) for rule, values in sorted(found.items())}


# ---- Outer rows --------------------------------------------------------------

def test_known_misses_are_row_cells():
    for beside, cell in KNOWN_MISSES:
        assert beside in outer_rows.SEQUENCES and cell in CELLS, (beside, cell)


@pytest.mark.parametrize("beside", sorted(outer_rows.SEQUENCES))
@pytest.mark.parametrize("cell", CELLS)
def test_outer_rows_beside_kit_cells(tmp_path, beside, cell):
    found = kit_drc(tmp_path, cell, beside)
    clean = not found
    assert clean == ((beside, cell) not in KNOWN_MISSES), summary(found)
    if not clean:
        assert set(found) == KNOWN_MISSES[beside, cell][0], summary(found)


@pytest.mark.parametrize("beside", sorted(outer_rows.SEQUENCES))
def test_kit_cell_in_place_of_ours_is_clean(tmp_path, beside):
    found = kit_drc(tmp_path, KIT_CELL, beside)
    assert not found, summary(found)


# ---- Arrangement -------------------------------------------------------------

def rows_of(gds: Path, top: str) -> dict[float, tuple[bool, list[str]]]:
    """Rows of the top cell by their lower edge, each as (flipped, cell names from the left)."""
    cell = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == top)
    found = {}
    for ref in cell.references:
        flipped = ref.x_reflection != math.isclose(ref.rotation, math.pi)
        y = round(ref.origin[1] - (HEIGHT if flipped else 0), 4)
        (x0, _), (x1, _) = ref.bounding_box()
        found.setdefault(y, []).append((x0 + x1, flipped, ref.cell.name))
    rows = {}
    for y, refs in found.items():
        refs.sort()
        assert len({flipped for _, flipped, _ in refs}) == 1, f"row at {y} is flipped in part"
        rows[y] = (refs[0][1], [name for _, _, name in refs])
    return rows


@pytest.mark.parametrize("beside, rows_built, kit", [
    ("tap",   12, {outer_rows.TAP, outer_rows.INV}),
    ("logic", 6,  {outer_rows.INV}),
])
def test_every_row_holds_the_cell_twice_beside_kit_cells(tmp_path, beside, rows_built, kit):
    gds, top = write("TIE", tmp_path, beside)
    library = gdstk.read_gds(str(gds))
    cell = next(c for c in library.cells if c.name == top)
    names = [ref.cell.name for ref in cell.references]
    sequences = outer_rows.SEQUENCES[beside]
    assert len(sequences) * sum(len(flips) for flips in outer_rows.ARRANGEMENTS) == rows_built
    assert len(names) == 5 * rows_built
    assert names.count("TIE") == 2 * rows_built
    assert {c.name for c in library.cells} == {top, "TIE"} | kit


def test_tapcap_stands_between_two_inv1_under_an_outer_vpwr_rail(tmp_path):
    gds, top = write("TAPCAP", tmp_path, "logic")
    rows = rows_of(gds, top)
    between = 0
    for y, (flipped, names) in rows.items():
        beyond = y - HEIGHT if flipped else y + HEIGHT  # lower edge of a row past VPWR
        if any(abs(other - beyond) < GRID for other in rows):
            continue
        between += sum(1 for k in range(1, len(names) - 1)
                       if names[k] == "TAPCAP" and names[k - 1] == names[k + 1] == outer_rows.INV)
    assert between == 8


def test_a_misplaced_mirror_is_caught(tmp_path, monkeypatch):
    placed = outer_rows.place

    # mirrored about the origin instead of the cell's own axis
    def unshifted(cell, x, y, w, flip, mirror):
        if mirror and not flip:
            return gdstk.Reference(cell, (x, y), rotation=math.pi, x_reflection=True)
        return placed(cell, x, y, w, flip, mirror)

    monkeypatch.setattr(outer_rows, "place", unshifted)
    with pytest.raises(ArrangementError, match="^TIE lands at"):
        write("TIE", tmp_path)


def test_a_missing_cell_gds_is_named(tmp_path):
    with pytest.raises(ArrangementError, match=r"TIE\.gds of TIE does not exist"):
        write("TIE", tmp_path, gds_dir=tmp_path / "gds")


def test_unknown_neighbours_are_named(tmp_path):
    with pytest.raises(ArrangementError, match="no rows beside 'fill'"):
        write("TIE", tmp_path, "fill")


def test_a_missing_lef_size_is_named(tmp_path):
    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / "TIE.lef").write_text("MACRO TIE\n  CLASS CORE ;\nEND TIE\n")
    with pytest.raises(ArrangementError, match=r"TIE\.lef holds no SIZE for TIE"):
        write("TIE", tmp_path, lef_dir=lef)


def test_a_missing_kit_cell_is_named(tmp_path):
    with pytest.raises(ArrangementError, match="holds no sky130_fd_sc_hd__nocell_1"):
        write("sky130_fd_sc_hd__nocell_1", tmp_path)


def test_a_wrong_kit_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ArrangementError, match="nokit/sky130A"):
        write("TIE", tmp_path)


# ---- Report reader -----------------------------------------------------------

MARKER = "edge-pair: (0.46,10.25;0.131,10.25)|(0.46,10.44;0.789,10.44)"

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>OUTER_TIE</top-cell>
 <categories>
  <category><name>nsdm.2</name></category>
  <category><name>m1.2</name></category>
  <category><name>nsdm_OFFGRID</name></category>
 </categories>
 <items>
  <item><category>'nsdm.2'</category><values><value>{value}</value></values></item>
 </items>
</report-database>
"""


def test_a_report_marker_is_read(tmp_path):
    report = tmp_path / "r.lyrdb"
    report.write_text(REPORT.format(value=MARKER))
    assert markers(report, "OUTER_TIE") == {"nsdm.2": [MARKER]}


@pytest.mark.parametrize("broken, reason", [
    (None,                                                   "wrote no report"),
    (REPORT.format(value=MARKER)[:300],                      "not readable"),
    (REPORT.format(value="edge-pair 0.46,10.25"),            "marker not understood"),
    (REPORT.format(value=MARKER).replace("'nsdm.2'", "x.1"), "marker not understood"),
    (REPORT.format(value=MARKER).replace("m1.2", "m1.1"),    "beol did not run"),
    (REPORT.format(value=MARKER).replace("<items>", "<x>").replace("</items>", "</x>"),
     "no categories or no items"),
])
def test_a_report_not_understood_fails(tmp_path, broken, reason):
    report = tmp_path / "r.lyrdb"
    if broken is not None:
        report.write_text(broken)
    with pytest.raises(ValueError, match=reason):
        markers(report, "OUTER_TIE")
