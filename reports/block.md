# The routed block

## 1. Design

toss_block is a small placed and routed block that uses every row cell of the library among the
kit's cells. Four PUFCC_X1 bits share one equalise net, which EVDRV_X2 drives from the port eq. Each
bit's Q drives A and its QB drives AB of an OBUF_X2, and a kit scan flop
(`sky130_fd_sc_hd__sdfrtp_1`) captures the buffer's Y on clk. One TIE holds the flops' SCD and SCE
low and their RESET_B high. TAPCAP is the well tap and the end cap of every row. The structural
Verilog is `flow/toss_block.v`, and synthesis passes it through unchanged.

The ports are given in the table below.

| port | direction | function |
|---|---|---|
| clk | input | capture clock, a period of 10 ns |
| eq | input | high holds every bit equalised, falling resolves them |
| resp[3:0] | output | the captured responses of bits 0 to 3 |

`flow/constraint.sdc` sets an input delay of 2 ns on eq and an output delay of 2 ns on resp.

## 2. Flow

The block is built by OpenROAD-flow-scripts on its sky130hd platform, configured by
`flow/config.mk`. `make -C flow` brings the five GDS up to date through the project's own rules,
runs ORFS in an empty `build/block/`, and copies the results to `build/block/6_final.odb` and
`build/block/6_final.gds`. The library enters as additional views, listed in the table below.

| view | file |
|---|---|
| LEF | `lef/CELL.lef`, committed |
| GDS | `build/gds/CELL.gds`, from `make layout` |
| Liberty | `lib/toss__tt_025C_1v80.lib`, from the characteriser |

The settings that differ from the platform's are given in the table below.

| setting | value | reason |
|---|---|---|
| DIE_AREA | 0 0 40 40 | |
| CORE_AREA | 2.76 2.72 37.26 35.36, 12 rows | the platform's grid needs a core about 29 um tall for its met5 straps |
| TAP_CELL_NAME | TAPCAP, as tap and end cap | section 5 |
| tap distance | 14 um, taps 27.6 um apart in a row | every point within 13.8 um of a tap in its own row (15 um by LU.2 and LU.3) |
| PRE_FLOORPLAN_TCL, PRE_PDN_TCL, POST_PDN_TCL | `hold.tcl`, `release.tcl`, `hold.tcl` | section 5 |
| POST_TAPCELL_TCL | `pairs.tcl` | section 5 |
| DONT_USE_CELLS | the platform's and the five cells | section 5 |
| OR_SEED | 7 | a fixed seed for the detailed router |
| NUM_CORES | nproc, or 2 | |

`make -C flow figures` prints the size, the cell counts and the widest distance to a tap from the
database, and `make -C flow picture` draws `reports/block.png` with KLayout in batch. The flow's own
`make lvs` is not used.

## 3. Figures

The size, cell counts and timing are those of `make block` on d15fb9e (within `make test`, eight
cores), after TAPCAP grew from two sites to four, read with `make -C flow figures` and from the
flow's final report. The run times are those of the run of 2026-12-20 on a clean clone of commit
0be21b5 with an empty HOME, with TAPCAP two sites wide. Its command was
`taskset -c 0,1 /usr/bin/time -v make -C flow NUM_CORES=2`, first with nothing built and then again
after `make -C flow clean`. Both gave the same routed database, as did a run with eight threads.

The size of the block is given in the table below, with the figures of 0be21b5 beside it.

| figure | value | on 0be21b5 |
|---|---|---|
| die | 40.00 x 40.00 um, 1600.0 um2 | the same |
| core | 34.50 x 32.64 um, 1126.1 um2 | the same |
| cells without fill | 638.1 um2, 57 % of the core | 543.0 um2, 48 % |
| cells of the library | 450.4 um2 | 355.3 um2 |
| widest distance to a tap in the row | 13.80 um | the same |

The cells are counted in the table below.

| cell | from | count | area (um2) |
|---|---|---|---|
| PUFCC_X1 | library | 4 | 165.16 |
| OBUF_X2 | library | 4 | 80.08 |
| EVDRV_X2 | library | 1 | 10.01 |
| TIE | library | 1 | 5.00 |
| TAPCAP | library, 14 taps and 24 end caps | 38 | 190.18 |
| `sky130_fd_sc_hd__sdfrtp_1` | kit, the netlist | 4 | 125.12 |
| `sky130_fd_sc_hd__clkbuf_4` | kit, clock tree | 3 | 22.52 |
| `sky130_fd_sc_hd__clkdlybuf4s50_1` | kit, output port buffers | 4 | 40.04 |
| `sky130_fd_sc_hd__fill_1`, `_2`, `_4`, `_8` | kit, fill, 18, 18, 16 and 34 | 86 | 488.0 |

The block holds 48 cells of the library and 97 of the kit, 145 in all. The 95.1 um2 that TAPCAP
gained came out of the fill.

The run times of 0be21b5 are given in the table below, both on two cores.

| run | wall (s) | CPU user (s) | CPU system (s) |
|---|---|---|---|
| `make -C flow` with the GDS built, ORFS alone | 93.8 | 86.7 | 13.4 |
| `make -C flow` on the clean clone, with the `.venv` and the five GDS first | 117.8 | 109.8 | 14.2 |

The flow alone takes 100 s of CPU time, and the stage times that ORFS logs add up to 54 s of its
94 s of wall time.

`reports/block.png` is the GDS of the run on d15fb9e. The bits stand in rows 1, 3, 5 and 7 from the
bottom, each just right of its row's end cap with its OBUF_X2 abutted on its right, and the flops,
the clock tree and the port buffers lie to the right of them.

## 4. Timing and loads

The flow's own final report of the run on d15fb9e, on OpenRCX extraction with the kit's tt Liberty
and ours, is given in the table below. It is not a sign-off.

| figure | value |
|---|---|
| worst setup slack | 7.00 ns, capture0 to resp[0] |
| worst hold slack | 2.40 ns, eq to capture1 |
| max slew, capacitance and fanout violations | none |
| tightest max capacitance slack | 1.19 fF, of 4 fF allowed |

On 0be21b5, global routing's estimate put the Q and QB nets at 4.0 to 5.8 fF, and repair_design
reported seven capacitance violations there, which it could not buffer. It went on, and the
extraction after detailed routing put 2.7 to 2.8 fF on each of them.

## 5. What the library's cells need from the flow

The items below were met in the runs of this flow. The kit's cells need none of the settings named
in them.

| item | what the flow needed |
|---|---|
| tap and end cap | The platform's `config.mk` sets TAP_CELL_NAME with a plain `=` after the design's configuration is read, so `override` is needed to make TAPCAP the tap cell. The platform's `tapcell.tcl` places no end caps, so `flow/tapcell.tcl` places TAPCAP as both. |
| buffers kept | EVDRV_X2 and OBUF_X2 have the function Y = A, so the resizer takes them for buffers. Global placement's remove_buffers deleted EVDRV_X2 at the port eq, in a run on a provisional Liberty of scalar delays (not committed). `flow/hold.tcl` marks the library's instances dont_touch from floorplanning on. The five cells are also in DONT_USE_CELLS, so that repair and clock tree synthesis never choose them, although no run had done so. |
| supply pins | Global connection skips a dont_touch instance (ODB-0383), which left VPWR and VGND of the ten logic instances of the library unconnected in the database. The flow still finished with a GDS that passed DRC, because the rails abut, and only signoff's lvs found the open supply pins. `flow/release.tcl` lifts the hold for the PDN step and `hold.tcl` sets it again. |
| bits beside their buffers | Q and QB of PUFCC_X1 may carry 4 fF. The placer set a buffer about 15 um from its bit, and repair_design then stopped in global routing with RSZ-3006 ("Failed to insert buffer before loads for net qb[0]"), because the load was dont_touch. `flow/pairs.tcl` fixes each bit with its OBUF_X2 abutted in every second row, in the first gap between taps that holds both (22.54 um). |
| ties | TIE is instantiated in the netlist. The flow maps constants to the kit's conb_1 and repairs the fanout of that cell alone, so one TIE drives all 12 tied pins. |
| pin access on met1 | Nothing. The router found access for every pin, and its violations (2 after the first pass, 1 after the second) were gone after the third. |
| GDS merge | Only ADDITIONAL_GDS. The merge reports every LEF cell matched by a GDS cell. |
| fill and site | Nothing. The kit's fill cells abut ours, and the site is the platform's unithd. |
| Liberty | Only ADDITIONAL_LIBS. PUFCC_X1, which has no function, passes synthesis as a black box. |

## 6. Sign-off

`signoff run signoff/toss.toml` on d15fb9e passed routed with 8 of 8 items on the block of section
3, as listed in the table below.

| item | result |
|---|---|
| uses/EVDRV_X2, uses/OBUF_X2, uses/PUFCC_X1, uses/TAPCAP, uses/TIE | as now drawn |
| lvs | 280 devices match |
| drc/Magic | no violation |
| drc/KLayout | no violation |

signoff notes that the block's timing, antennas and density are not checked there. The router's own
antenna check found no violation. The rows toss:routed and release2:routed_block are dropped from
`signoff/pending`.

## 7. Not done here

The wires from each bit to its buffer are routed by the router and are not matched as in TILE_PUFCC,
so the block is no source of offset figures. The block is not simulated, and its capture of a
resolving bit is not studied.
