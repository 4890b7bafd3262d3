# ==============================================================================
# outer_rows.py
# Row cell beside kit cells on outer rows
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import gdstk

from toss.tech.layers import gds_layer

ROOT    = Path(__file__).resolve().parents[2]
GDS_DIR = ROOT / "build/gds"
LEF_DIR = ROOT / "lef"

KIT_GDS    = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_LEF    = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_PREFIX = "sky130_fd_sc_hd__"
TAP        = "sky130_fd_sc_hd__tapvpwrvgnd_1"
INV        = "sky130_fd_sc_hd__inv_1"

HEIGHT = 2.72
GRID   = 0.0005  # half of the 1 nm database unit

# Arrangements are 5 um apart, past every spacing rule of the front end, so that no row sees
# another arrangement beyond its outer rail.
GAP = 5.0

# Instances of a row as (cell, mirrored about its own vertical axis), None for the cell under test.
# Beside the kit's tap the cell has inv_1 on its other side. Between two inv_1 it stands as it does
# in a block that takes TAPCAP as its tap, where a macro cuts the rows.
SEQUENCES = {
    "tap": [
        [(TAP, False), (None, False), (INV, False), (None, True), (TAP, False)],
        [(INV, False), (None, True), (TAP, False), (None, False), (INV, False)],
    ],
    "logic": [
        [(INV, False), (None, False), (INV, False), (None, True), (INV, False)],
    ],
}

# rows from the bottom as flipped (MX) or not
ARRANGEMENTS = [
    [False],          # single row, R0
    [True],           # single row, MX
    [False, True],    # two rows sharing VPWR
    [True, False],    # two rows sharing VGND
]


class ArrangementError(Exception):
    pass


# ---- Sizes and cells ---------------------------------------------------------

def lef_size(path: Path, macro: str) -> tuple[float, float]:
    """SIZE of `macro` in the LEF file `path`."""
    if not path.is_file():
        raise ArrangementError(f"LEF {path} of {macro} does not exist")

    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:1] == ["END"] and words[1:2] == [macro]:
            break
        elif inside and words[:1] == ["SIZE"]:
            if len(words) < 4 or words[2] != "BY":
                raise ArrangementError(f"{path}: SIZE of {macro} not understood: {line.strip()}")
            return float(words[1]), float(words[3])
    raise ArrangementError(f"{path} holds no SIZE for {macro}")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ArrangementError("PDK_ROOT is not set")
    return Path(root)


def kit_cells(names: set[str]) -> dict[str, gdstk.Cell]:
    path = pdk_root() / KIT_GDS
    if not path.is_file():
        raise ArrangementError(f"kit GDS {path} does not exist")

    found = {c.name: c for c in gdstk.read_gds(str(path)).cells if c.name in names}
    missing = sorted(names - set(found))
    if missing:
        raise ArrangementError(f"kit GDS {path} holds no {', '.join(missing)}")
    return found


def own_cell(cell: str, gds_dir: Path) -> gdstk.Cell:
    path = gds_dir / f"{cell}.gds"
    if not path.is_file():
        raise ArrangementError(f"GDS {path} of {cell} does not exist (make layout)")

    named = [c for c in gdstk.read_gds(str(path)).cells if c.name == cell]
    if len(named) != 1:
        raise ArrangementError(f"{path} holds no cell named {cell}")
    return named[0]


def frame(cell: gdstk.Cell, size: tuple[float, float]) -> tuple[float, float, float, float]:
    """Abutment box of a cell, its prBoundary if it draws one, else the LEF SIZE from the origin."""
    w, h = size
    if not cell.name.startswith(KIT_PREFIX):
        lay, dt = gds_layer(["prBoundary", "drawing"])
        boxes = cell.get_polygons(layer=lay, datatype=dt, depth=0)
        if len(boxes) != 1:
            raise ArrangementError(f"{cell.name} draws {len(boxes)} prBoundary shapes, not one")
        (x0, y0), (x1, y1) = boxes[0].bounding_box()
        if max(abs(x0), abs(y0), abs(x1 - w), abs(y1 - h)) > GRID:
            raise ArrangementError(f"prBoundary of {cell.name} is {x0, y0, x1, y1}, "
                                   f"its LEF SIZE {w} by {h}")
    if abs(h - HEIGHT) > GRID:
        raise ArrangementError(f"{cell.name} is {h} um high, not one {HEIGHT} um row")
    return 0.0, 0.0, w, h


# ---- Placement ---------------------------------------------------------------

def place(cell, x, y, w, flip, mirror) -> gdstk.Reference:
    """Instance whose abutment box is (x, y) to (x + w, y + HEIGHT)."""
    if flip and mirror:
        return gdstk.Reference(cell, (x + w, y + HEIGHT), rotation=math.pi)
    if flip:
        return gdstk.Reference(cell, (x, y + HEIGHT), x_reflection=True)
    if mirror:
        return gdstk.Reference(cell, (x + w, y), rotation=math.pi, x_reflection=True)
    return gdstk.Reference(cell, (x, y))


def landed(ref: gdstk.Reference, box) -> tuple[float, float, float, float]:
    """Box of the instance in the top cell, from the reference's own transform."""
    c, s = math.cos(ref.rotation), math.sin(ref.rotation)
    xs, ys = [], []
    for x in (box[0], box[2]):
        for y in (box[1], box[3]):
            y = -y if ref.x_reflection else y
            xs.append(ref.origin[0] + c * x - s * y)
            ys.append(ref.origin[1] + s * x + c * y)
    return min(xs), min(ys), max(xs), max(ys)


def check_row(placed, y):
    """Every instance starts where the one before it ends and fills the row's height."""
    end = 0.0
    for name, (x0, y0, x1, y1) in placed:
        if abs(x0 - end) > GRID or abs(y0 - y) > GRID or abs(y1 - y - HEIGHT) > GRID:
            raise ArrangementError(f"{name} lands at {x0:.4f}, {y0:.4f} to {x1:.4f}, {y1:.4f}, "
                                   f"not from x {end:.4f} on the row at y {y:.4f}")
        end = x1


# ---- Arrangement -------------------------------------------------------------

def write(cell: str, folder: Path, beside: str = "tap", gds_dir: Path = GDS_DIR,
          lef_dir: Path = LEF_DIR) -> tuple[Path, str]:
    """GDS of the outer-row arrangements of `cell` beside the kit cells of SEQUENCES[beside].

    Returns the file, written in `folder`, and its top cell name. A cell named with the kit's
    prefix is taken from the kit in place of one of ours.
    """
    if beside not in SEQUENCES:
        raise ArrangementError(f"no rows beside '{beside}', only {', '.join(SEQUENCES)}")
    sequences = SEQUENCES[beside]
    from_kit = cell.startswith(KIT_PREFIX)
    wanted = {part for sequence in sequences for part, _ in sequence if part}
    wanted |= {cell} if from_kit else set()
    cells = kit_cells(wanted)
    sizes = {name: lef_size(pdk_root() / KIT_LEF, name) for name in wanted}
    if not from_kit:
        cells[cell] = own_cell(cell, gds_dir)
        sizes[cell] = lef_size(lef_dir / f"{cell}.lef", cell)
    frames = {name: frame(cells[name], sizes[name]) for name in cells}

    # rows
    name = f"OUTER_{cell}_{beside.upper()}"
    top = gdstk.Cell(name)
    y = 0.0
    for sequence in sequences:
        for flips in ARRANGEMENTS:
            for flip in flips:
                x, placed = 0.0, []
                for part, mirror in sequence:
                    part = part or cell
                    ref = place(cells[part], x, y, frames[part][2], flip, mirror)
                    top.add(ref)
                    placed.append((part, landed(ref, frames[part])))
                    x += frames[part][2]
                check_row(placed, y)
                y += HEIGHT
            y += GAP

    # library, kit cells under their own names
    lib = gdstk.Library(name)
    for used in cells.values():
        for dependency in used.dependencies(True):
            if dependency.name not in {c.name for c in lib.cells}:
                lib.add(dependency)
        lib.add(used)
    lib.add(top)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    lib.write_gds(str(path))
    return path, name


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(f"usage: python -m tests.cases.outer_rows CELL FOLDER [{'|'.join(SEQUENCES)}]")
    try:
        out, _ = write(sys.argv[1], Path(sys.argv[2]), *sys.argv[3:])
    except ArrangementError as error:
        sys.exit(f"outer_rows: {error}")
    print(out)
