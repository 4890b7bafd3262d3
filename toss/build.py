# ==============================================================================
# build.py
# Writes the GDS of one cell from its generator
# ==============================================================================

import sys

from toss import template
from toss.cells import proofs, rows
from toss.export.gds import export
from toss.tiles import tile

GENERATORS = {name: proofs.build for name in proofs.PROOFS}
GENERATORS.update({name: proofs.build_pair for name in proofs.PAIRS})
GENERATORS.update({name: (lambda t, cell, build=build: build(t)) for name, build in rows.CELLS.items()})
GENERATORS.update({name: (lambda t, cell, build=build: build(t)) for name, build in tile.TILES.items()})


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python -m toss.build CELL OUT.gds")
    cell, out = argv[1], argv[2]
    if cell not in GENERATORS:
        sys.exit(f"toss.build: no generator for cell {cell}; known: {' '.join(sorted(GENERATORS))}")

    try:
        t = template.load()
    except template.TemplateError as e:
        sys.exit(f"toss.build: spec/template.toml: {e}")

    export(GENERATORS[cell](t, cell), out)


if __name__ == "__main__":
    main(sys.argv)
