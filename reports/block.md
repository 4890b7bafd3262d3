# The routed block

## 1. Design

toss_block is a small placed and routed block that uses every row cell of the library among the
kit's cells. It holds five bits. Bits 0 to 3 are PUFCC_X1 and share one equalise net, which
EVDRV_X2 drives from the port eq. Bit 4 is a PUFSA_X1, and its PRE_N and CLK are driven from the
ports sa_pre_n and sa_clk, each through an EVDRV_X2 of its own. Each bit's Q drives A and its QB
drives AB of an OBUF_X2, and a kit scan flop (`sky130_fd_sc_hd__sdfrtp_1`) captures the buffer's Y
on clk. One TIE holds the five flops' SCD and SCE low and their RESET_B high. TAPCAP is the well tap
and the end cap of every row. The structural Verilog is `flow/toss_block.v`, and synthesis passes
it through unchanged.

The ports are given in the table below.

| port | direction | function |
|---|---|---|
| clk | input | capture clock, a period of 10 ns |
| eq | input | high holds bits 0 to 3 equalised, falling resolves them |
| sa_pre_n | input | low while sa_clk is low precharges Q and QB of bit 4 high |
| sa_clk | input | rising while sa_pre_n is high resolves bit 4 |
| resp[4:0] | output | the captured responses of bits 0 to 4 |

`flow/constraint.sdc` declares sa_clk a clock in phase with clk, and sets an input delay of 2 ns on
eq and sa_pre_n and an output delay of 2 ns on resp.

## 2. Flow

The block is built by OpenROAD-flow-scripts on its sky130hd platform, configured by
`flow/config.mk`. `make -C flow` brings the six GDS up to date through the project's own rules,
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
| DONT_USE_CELLS | the platform's and the six cells | section 5 |
| OR_SEED | 7 | a fixed seed for the detailed router |
| NUM_CORES | nproc, or 2 | |

`make -C flow figures` prints the size, the cell counts and the widest distance to a tap from the
database, and `make -C flow picture` draws `reports/block.png` with KLayout in batch. The flow's own
`make lvs` is not used.

## 3. Figures

The figures are those of the first of two runs on ed330e6. After `make venv layout`, the flow was
run as `taskset -c 0,1 /usr/bin/time -v make -C flow NUM_CORES=2` after `make -C flow clean`, and
read with `make -C flow figures` and from the flow's final report. The areas are the cell counts
times the cells' LEF sizes. A second run of the same command gave the same routed database, and a
GDS that differed from the first only in its timestamps.

The size of the block is given in the table below, with the figures of d15fb9e, which held the four
PUFCC_X1 bits alone, beside it.

| figure | value | on d15fb9e |
|---|---|---|
| die | 40.00 x 40.00 um, 1600.0 um2 | the same |
| core | 34.50 x 32.64 um, 1126.1 um2 | the same |
| cells without fill | 784.5 um2, 70 % of the core | 638.1 um2, 57 % |
| cells of the library | 538.0 um2 | 450.4 um2 |
| widest distance to a tap in the row | 13.80 um | the same |

The cells are counted in the table below.

| cell | from | count | area (um2) |
|---|---|---|---|
| PUFCC_X1 | library | 4 | 165.16 |
| PUFSA_X1 | library | 1 | 47.55 |
| OBUF_X2 | library | 5 | 100.10 |
| EVDRV_X2 | library | 3 | 30.03 |
| TIE | library | 1 | 5.00 |
| TAPCAP | library, 14 taps and 24 end caps | 38 | 190.18 |
| `sky130_fd_sc_hd__sdfrtp_1` | kit, the netlist | 5 | 156.40 |
| `sky130_fd_sc_hd__clkbuf_4` | kit, clock tree | 3 | 22.52 |
| `sky130_fd_sc_hd__bufinv_8` | kit, a dummy load of the clock tree (CTS-0207) | 1 | 17.52 |
| `sky130_fd_sc_hd__clkdlybuf4s50_1` | kit, output port buffers | 5 | 50.05 |
| `sky130_fd_sc_hd__fill_1`, `_2`, `_4`, `_8` | kit, fill, 23, 21, 24 and 14 | 82 | 341.6 |

The block holds 52 cells of the library and 96 of the kit, 148 in all. The 146.4 um2 of cells
added since d15fb9e came out of the fill. The ports eq, sa_pre_n and sa_clk have no port buffers,
because each of them drives only the A pin of a dont_touch EVDRV_X2 (RSZ-0085).

The run times of the two runs on ed330e6 and those of 0be21b5 are given in the table below, all
on two cores. The runs of 0be21b5 were made on a clean clone with an empty HOME, with TAPCAP two
sites wide, and gave the same routed database with two and with eight threads.

| run | wall (s) | CPU user (s) | CPU system (s) |
|---|---|---|---|
| ed330e6, `make -C flow` with the GDS built, ORFS alone, first run | 75.0 | 68.0 | 11.3 |
| ed330e6, the same, second run | 72.1 | 67.1 | 10.9 |
| 0be21b5, `make -C flow` with the GDS built, ORFS alone | 93.8 | 86.7 | 13.4 |
| 0be21b5, `make -C flow` on the clean clone, with the `.venv` and the five GDS first | 117.8 | 109.8 | 14.2 |

The stage times that ORFS logs add up to 35 s of the 75 s of wall time of the first run on
ed330e6.

`reports/block.png` is the GDS of the run with sa_clk a clock, and it is committed. The bits stand in
the second, fourth, sixth, eighth and tenth rows from the bottom, with bit 4 the highest, each just
right of its row's end cap with its OBUF_X2 abutted on its right. The three EVDRV_X2, the TIE and
capture1 lie left of the taps in the other rows, and the other flops, the clock tree and the port
buffers lie to the right.

## 4. Timing and loads

The flow's own final report of the first run on ed330e6, on OpenRCX extraction with the kit's tt
Liberty and ours, is given in the table below. It is not a sign-off.

| figure | value |
|---|---|
| worst setup slack | 6.98 ns, capture1 to resp[1] |
| worst hold slack | 2.38 ns, eq to capture2; with sa_clk a clock, 0.29 ns, bit4 to capture4 |
| max slew, capacitance and fanout violations | none |
| tightest max capacitance slack | 0.97 fF of 4 fF allowed, at QB of bit 4 |

In that run bit 4 was not timed into its flop: the Liberty of PUFSA_X1 makes CLK a clock pin and
launches Q and QB on its rising edge, and `flow/constraint.sdc` declared no clock at sa_clk, so the
flow reported bit4/CLK as an unclocked register pin and capture4/D as an unconstrained endpoint. The
constraints now declare sa_clk a clock of 10 ns in phase with clk. Run again with them (`make block`
on eight cores, on ff4b49d), the flow times bit4 to capture4 with 9.59 ns of setup slack and 0.29 ns
of hold slack, Q falling 0.15 ns after bit4/CLK at the Liberty's typical delay. Every other figure
of this section and of section 3 came out the same, but for the fill, now 21, 22, 22 and 15 cells of
fill_1, _2, _4 and _8. The typical arc is taken at 1 sigma of offset, and a bit nearer its balance
takes up to the minimum evaluation window (2.373 ns at ss_100C_1v60), which the 10 ns between the
rise of sa_clk and the next capture edge covers at the characterised corners, but not at ss, -40 C
and 1.6 V. STA does not see that window, so the block's user keeps it. PRE_N has no arc, and the
input delay on sa_pre_n reaches no check.

After global routing, repair_design reported six capacitance violations and inserted no buffer.
A rerun of global routing on `4_cts.odb` with the platform's layer settings put them on Q and QB
nets, at 4.2 to 5.5 fF. The extraction after detailed routing, read
with OpenSTA's `report_net` on the final database and its SPEF, put 2.77 to 2.81 fF on Q and QB of
each PUFCC_X1, and 2.94 fF on Q and 3.03 fF on QB of PUFSA_X1.

## 5. What the library's cells need from the flow

The items below were met in the runs of this flow. The kit's cells need none of the settings named
in them.

| item | what the flow needed |
|---|---|
| tap and end cap | The platform's `config.mk` sets TAP_CELL_NAME with a plain `=` after the design's configuration is read, so `override` is needed to make TAPCAP the tap cell. The platform's `tapcell.tcl` places no end caps, so `flow/tapcell.tcl` places TAPCAP as both. |
| buffers kept | EVDRV_X2 and OBUF_X2 have the function Y = A, so the resizer takes them for buffers. Global placement's remove_buffers deleted EVDRV_X2 at the port eq, in a run on a provisional Liberty of scalar delays (not committed). `flow/hold.tcl` marks the instances of all six cells dont_touch from floorplanning on, which keeps the EVDRV_X2 on PRE_N and CLK of PUFSA_X1 as well. The six cells are also in DONT_USE_CELLS, so that repair and clock tree synthesis never choose them, although no run had done so. |
| supply pins | Global connection skips a dont_touch instance (ODB-0383). In a run of the four-bit block this left VPWR and VGND of its ten logic instances of the library unconnected in the database. The flow still finished with a GDS that passed DRC, because the rails abut, and only signoff's lvs found the open supply pins. `flow/release.tcl` lifts the hold for the PDN step and `hold.tcl` sets it again. |
| bits beside their buffers | Q and QB of PUFCC_X1 and of PUFSA_X1 may carry 4 fF. The placer set a buffer about 15 um from its PUFCC_X1 bit, and repair_design then stopped in global routing with RSZ-3006 ("Failed to insert buffer before loads for net qb[0]"), because the load was dont_touch. `flow/pairs.tcl` fixes each bit of either kind with its OBUF_X2 abutted in every second row, in the first gap between taps that holds both. A pair is 22.54 um wide with PUFCC_X1 and 24.84 um with PUFSA_X1. The gap between the end cap and the first tap is 25.76 um in the second, fourth, sixth, eighth and tenth rows, and no other gap is wider than 17.02 um. The core therefore holds five pairs, which the block now fills. A sixth bit, or a pair wider than 25.76 um, would find no gap, and `pairs.tcl` then stops the flow with an error. |
| ties | TIE is instantiated in the netlist. The flow maps constants to the kit's conb_1 and repairs the fanout of that cell alone, so one TIE drives all 15 tied pins. |
| pin access on met1 | Nothing. The router found access for every pin, and its violations (6 after the first pass, 3 after the second and the third) were gone after the fourth. |
| GDS merge | Only ADDITIONAL_GDS. The merge reports every LEF cell matched by a GDS cell. |
| fill and site | Nothing. The kit's fill cells abut ours, and the site is the platform's unithd. |
| Liberty | Only ADDITIONAL_LIBS. PUFCC_X1 and PUFSA_X1, which have no function, pass synthesis as black boxes. |

## 6. Sign-off

`signoff run signoff/toss.toml --only routed -j 2` on the block of section 3 passed 9 of 9 items, as
listed in the table below. It gave routed_instances=148 and ended SIGNOFF PARTIAL, because `--only`
leaves the other checks out.

| item | result |
|---|---|
| uses/EVDRV_X2, uses/OBUF_X2, uses/PUFCC_X1, uses/PUFSA_X1, uses/TAPCAP, uses/TIE | as now drawn |
| lvs | 375 devices match |
| drc/Magic | no violation |
| drc/KLayout | no violation |

signoff notes that the block's timing, antennas and density are not checked there. The router's own
antenna check found no violation. The rows toss:routed and release2:routed_block are dropped from
`signoff/pending`.

## 7. Not done here

The wires from each bit to its buffer are routed by the router and are not matched as in
TILE_PUFCC and TILE_PUFSA, so the block is no source of offset figures. The block is not simulated,
and its capture of a resolving bit is not studied.
