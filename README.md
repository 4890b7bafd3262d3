# toss-array

Rival SKY130 PUF bit cells (cross-coupled, sense-amplifier, butterfly) for a chip-ID block that reads
out correctly on first power-up. Layout is generated in Python with laygo2 on a sky130 technology
written here, schematics are xschem, benches are plain ngspice decks, and every cell is compared after
extraction.

## Commands

    make          # builds the layout and schematic netlists, and signs them off
    make test     # the tests (pytest), then `signoff run` on every configuration; CI calls it

Each installs what it needs first (a `.venv` with laygo2 0.6.9, numpy, gdstk, matplotlib, pytest and
pyyaml). `make layout` builds `build/gds/CELL.gds` and `build/netlist/CELL.spice`, one rule per cell.

## Tools the project needs

- `signoff`, the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and
  netgen with the kit's setup), extraction with parasitics, the specification's rows over corners and
  mismatch, the goals and the planted faults. Its last line is the verdict, and only `SIGNOFF PASS` is
  signed off; `SIGNOFF OPEN` means that all that failed is listed in `signoff/pending`.
- magic, netgen, xschem, ngspice and klayout, with the sky130A kit under `$PDK_ROOT`. A missing one stops
  `make` with its name.

laygo2 writes GDS through gdspy, which this project does not use: `toss/export/gds.py` stands in for it
with gdstk, writing each design as one flat top cell with its ports labelled on met1.

## Layout

- `spec/template.toml`: every number of the template, each with its reason; `toss/template.py` checks it.
- `toss/tech/`: the kit's layer numbers, the placement and routing grids, and the finger templates of
  `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` (shared diffusion, SD-DS).
- `toss/devices/`: 1xN and 2xN placements of one device.
- `toss/cells/proofs.py`: the m=8 proofs NM8_1X8, NM8_2X4, PM8_1X8, PM8_2X4.
- `xschem/`: their schematics; `benches/m8.sp`: the bench of rows nm8_equal and pm8_equal.

## Documents

- "Release 1, part 1: the m=8 proofs" (reports/devices.md): what signoff ran and gave.
- "Cases from the second review of the plan" (doc/design_review.rst): schematic-level probes of two
  review cases, `make probes RUN=name` (outside CI).
- "Cells still to be built: what their descriptions already require" (doc/cells.rst).

## State

`signoff/pending` lists everything of the specification that is not met or not built; CI prints it,
and there is no release while it holds a row. Release 1 part 1 (the m=8 proofs) is built; the ABBA
pairs of Release 1 and all of Releases 2 and 3 are open there.
