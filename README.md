# toss-array

## 1. Design

toss-array is a set of rival SKY130 PUF bit cells (cross-coupled, sense-amplifier and butterfly) for a
chip-ID block that reads out correctly on first power-up. The layout is generated in Python with
laygo2 on a sky130 technology written here, the schematics are xschem, the benches are plain ngspice
decks, and every cell is compared after extraction.

Release 1, the matched-device generator with its m=8 proofs and ABBA pairs, is built and signed off.
Of Release 2, the row frame, the support cells TAPCAP, TIE, EVDRV_X2 and OBUF_X2, and the first two
bit cells, PUFCC_X1 (cross-coupled) and PUFSA_X1 (sense amplifier), with their tiles TILE_PUFCC and
TILE_PUFSA are drawn and signed off as far as they go: drc, abutment, lvs, pex, lef and original,
their Liberty from the project's own ngspice runs (logic, liberty and arcs), the forced-outcome proof
of each bit cell with its planted faults, and a block that ORFS places and routes with every row cell
(routed). Of Release 3, the offset bench measures PUFCC_X1's layout-induced offset against its sigma
at tt and ss, and both goals hold. Everything else of Releases 2 and 3 is open in `signoff/pending`,
which lists everything of the specification that is not met or not built. CI prints that list, and
there is no release while it holds a row.

## 2. Commands

The two commands below are all that a user needs. Each installs what it needs first, a `.venv` with
laygo2 0.6.9, numpy, gdstk, matplotlib, pytest and pyyaml.

| command | what it does |
|---|---|
| `make` | builds the layout and the schematic netlists, and signs them off |
| `make test` | runs the tests (pytest), then `signoff run` on every configuration, then the tests that read its report; CI calls it |

`make layout` builds `build/gds/CELL.gds`, `build/netlist/CELL.spice` and, for row cells,
`build/lef/CELL.lef`, one rule per cell, each remade only when a source that draws it changes.
`make lib` extracts the row cells with `signoff extract`
and characterises them with `python -m toss.char` into `build/lib/` and `build/verilog/`. `make
views` copies the LEF, Liberty and Verilog models just built into `lef/`, `lib/` and `verilog/`,
which are committed; signoff's rebuilt check holds the LEF and Liberty equal. `make block` (that is,
`make -C flow` after `make layout`) places and routes the block of `flow/` with ORFS into
`build/block/`. `make probes RUN=name` and `make probes-dr20 RUN=name` run the schematic probes of
the review cases, and `make probes-sa RUN=name` the schematic Monte Carlo of TILE_PUFSA, outside CI.

A block that holds these cells must take TAPCAP as its tap and end cap cell, never the kit's
tapvpwrvgnd_1, whose implants leave a 0.19 um neck beside each of our cells on a row with no row
beyond.

## 3. Tools the project needs

`signoff` is the project's sign-off. It runs DRC (the kit's KLayout deck and Magic's full rules), LVS
(Magic and netgen with the kit's setup), extraction with parasitics, the specification's rows over
corners and mismatch, the goals and the planted faults. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

magic, netgen, xschem, ngspice and klayout are needed too, with the sky130A kit under `$PDK_ROOT`. A
missing one stops `make` with its name.

laygo2 writes GDS through gdspy, which this project does not use. `toss/export/gds.py` stands in for
it with gdstk and writes each design as one flat top cell with its ports labelled on met1.

## 4. Sources

The sources are laid out as in the table below.

| path | contents |
|---|---|
| `spec/template.toml` | every number of the template, each with its reason, checked by `toss/template.py` |
| `toss/tech/` | the kit's layer numbers, the placement and routing grids, the finger templates of `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` (shared diffusion, SD-DS) |
| `toss/devices/` | 1xN and 2xN placements of one device, and the common-centroid ABBA placement of two |
| `toss/cells/proofs.py` | the m=8 proofs NM8_1X8, NM8_2X4, PM8_1X8 and PM8_2X4, and the pairs NPAIR_ABBA and PPAIR_ABBA |
| `toss/cells/frame.py`, `toss/cells/support.py` | the row frame and the support cells TAPCAP, TIE, EVDRV_X2 and OBUF_X2 |
| `toss/cells/latch.py` | what the bit cells share: latch islands, gates of one kind joined in the band, control pads and the Q and QB tracks |
| `toss/cells/pufcc.py`, `toss/cells/pufsa.py`, `toss/tiles/tile.py` | PUFCC_X1 and PUFSA_X1 and their tiles TILE_PUFCC and TILE_PUFSA; `toss/cells/rows.py` lists the row cells |
| `toss/views/lef.py` | the LEF writer; `lef/` holds its output |
| `toss/char/` | the characteriser: ngspice decks over the table grids, the PUF arcs at stated offsets, the Liberty and Verilog writers; `lib/` holds its Liberty files, `verilog/` the Verilog models, of which those of TAPCAP, TIE and TILE_PUFCC are not generated |
| `xschem/` | the schematics of every cell |
| `benches/m8.sp`, `benches/abba.sp` | the benches of rows `nm8_equal`, `pm8_equal`, `abba_systematic` and `abba_sigma` |
| `benches/drive.sp` | delay and energy of EVDRV_X2 and OBUF_X2 beside the kit's buf_2 |
| `benches/force_pufcc.sp` | the forced-outcome proof and the equalise row of PUFCC_X1 on TILE_PUFCC |
| `benches/force_pufcc_cell.sp` | the forced-outcome proof on the bare PUFCC_X1, the netlist of its Liberty |
| `benches/force_pufsa.sp` | the forced-outcome proof, the precharge hold, the gap current and the resolve rows of PUFSA_X1 on TILE_PUFSA |
| `benches/force_pufsa_cell.sp` | the forced-outcome proof and the gap current on the bare PUFSA_X1 |
| `benches/offset_pufcc.sp`, `benches/flip_search.ctl` | the offset rows of PUFCC_X1 on TILE_PUFCC: the injected current at which the response flips, placed by a secant on the growth of V(Q) - V(QB) and certified by two reads after the corner's evaluation window |
| `benches/probes/` | the schematic probes of the review cases and of TILE_PUFSA, and `bisect.ctl`, their search |
| `flow/` | the routed block: its ORFS configuration, constraints, structural Verilog and hook scripts |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/`, `tests/cases/`, `tests/faults/` | the tests, the inputs that they write, the planted faults |

## 5. Documents

The documents below are kept with the sources.

| title | file |
|---|---|
| Design review of toss-array | `doc/design_review.rst` |
| Cells still to be built: what their descriptions already require | `doc/cells.rst` |
| Release 1, part 1: the m=8 proofs | `reports/devices.md` |
| Release 1, part 2: the ABBA pairs | `reports/abba.md` |
| Release 2, part 1: the row frame and the support cells | `reports/support.md` |
| PUFCC_X1: the cell, its tile, the forced-outcome proof and the offset | `reports/pufcc.md` |
| PUFSA_X1: the cell, its tile, the forced-outcome proof and its views | `reports/pufsa.md` |
| Cases from the second review of the plan | `reports/review_cases.md` |
| Release 2, part 3: Liberty of the row cells | `reports/liberty.md` |
| The routed block | `reports/block.md` |
