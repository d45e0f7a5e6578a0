# Routing case of the toggle flip-flop

The routing case is a structural block of 64 toggle flip-flops among 550 udm_inv_1 and udm_nand2_1, placed and routed by OpenROAD-flow-scripts with the settings of the monitor block's flow. It is routed once on udm_tffpc_1 and once on the kit's sky130_fd_sc_hd__dfbbp_1, each at 70 % and 75 % core utilisation, and the four runs show whether global and detailed routing close around the flip-flop's pins at those densities.

The case is run by hand for a closing note. It is not run by make, CTest or CI, and its netlists and flow folders are never committed.

## Block

netlist.py writes the module toggle_block from a fixed seed, so every run routes the same netlist. The block has four clock domains of 16 flip-flops each. The first two clocks come from the clock_in ports through a NAND2 gated by enable and a chain of five inverters, the other two from a ring of 21 stages (one of inverters, one of NAND2) started by enable. Each clock is driven by a udm_inv_1 and a udm_inv_4.

Each domain holds a counter and a ripple divider:

| part | flip-flops per domain | CLK | PRE_B | CLR_B |
|---|---|---|---|---|
| counter | 6 to 10 | the domain clock, gated by the carry of the bits below | preset_b | rst_b, and low at all ones |
| divider | 6 to 10 | Q_N of the stage before | load with a data bit | rst_b, and load with the data bit low |

Q and Q_N of the counter and the divider are compared bit by bit, and the match of each domain drives match[3:0] through a udm_inv_4. Random NAND2 and inverter logic, drawn mostly within a domain, is added on the flip-flops' outputs until the block holds 550 udm_inv_1 and udm_nand2_1, and NAND2 trees gather every output that is still unused onto observe[7:0]. The generator stops with an error when a net has no driver or no load or an input port is unused.

| cell | count |
|---|---|
| udm_inv_1 | 191 |
| udm_nand2_1 | 359 |
| udm_inv_4 | 8 |
| flip-flop | 64 |

The two variants differ only in the flip-flop. Supply pins are left out of the netlist, as in block/udm_monitor.v, and are joined by the flow.

| udm_tffpc_1 | sky130_fd_sc_hd__dfbbp_1 |
|---|---|
| CLK | CLK |
| PRE_B | SET_B |
| CLR_B | RESET_B |
| Q | Q |
| Q_N | Q_N, and D |

## Flow

run.py fills config.mk.in for each run. The settings are those of block/config.mk, with the case's own SDC (constraint.sdc, which declares no clock) and with PLACE_DENSITY set ten points above the utilisation, as the block flow sets 0.45 for 35 %.

| utilisation | PLACE_DENSITY |
|---|---|
| 70 % | 0.80 |
| 75 % | 0.85 |

block/pdn.tcl, block/keep.tcl (before the floorplan) and block/check_grid.tcl (after detailed placement) are taken from the project root. The run ends with the flow's `route` target, so the final report and the second grid check on it are not reached. The steps of block/flow.mk after the flow (the pin metal of the routed GDS, the area report and the schematic) belong to the monitor and are not run.

## Running

```sh
python3 tests/cases/routing/run.py PROJECT_ROOT WORK
```

PROJECT_ROOT must hold lef/udm_*.lef, lib/udmon_tt.lib, build/gds/udm_*.gds and block/*.tcl, so a checkout in which `make views` or a full build has run will do. The cells and the block's Tcl hooks are taken from there, and the generator, template and SDC from this folder. WORK receives both netlists, one flow folder per run (tffpc_70, tffpc_75, dfbbp_70, dfbbp_75, each with config.mk and flow.log) and table.txt. A flow folder is emptied before its run starts. `--flow-home` points to another OpenROAD-flow-scripts flow folder.

Two runs proceed at a time with NUM_CORES=2 each, so four cores are used. No run is stopped after a number of seconds.

## Output

The table gives for each run:

| column | meaning |
|---|---|
| placed | the utilisation of the core after the tap cells are placed |
| die | the die's width and height |
| GRT overflow | total overflow of global routing's final congestion report, with the layers that carry it |
| DRT violations | the violation count after detailed routing's last iteration, or - when detailed routing did not run |
| finished | yes, or the reason routing stopped (GRT-0116 for congestion, or unrouted nets) |
| time | the run's wall time |

A run that fails to route is a result. run.py exits with status 1 when a run stops for any other reason, and names its flow.log.

Note that each variant's die is sized from its own cell area, so at the same utilisation the dfbbp_1 block has a smaller die than the udm_tffpc_1 block.

## Results

From `python3 tests/cases/routing/run.py` on a build of the final udm_tffpc_1, whose Q and Q_N carry met1 landings for a via1:

| cell | utilisation | placed | die (um) | GRT overflow | DRT violations | finished | time |
|---|---|---|---|---|---|---|---|
| udm_tffpc_1 | 70 % | 73 % | 86.5 x 86.5 | 0 | 0 | yes | 1:47 |
| udm_tffpc_1 | 75 % | 78 % | 83.7 x 83.7 | 0 | 0 | yes | 2:22 |
| sky130_fd_sc_hd__dfbbp_1 | 70 % | 74 % | 81.5 x 81.5 | 0 | 0 | yes | 1:14 |
| sky130_fd_sc_hd__dfbbp_1 | 75 % | 79 % | 78.9 x 78.9 | 0 | 0 | yes | 1:14 |

On the same layout without the landings, global routing closed at both utilisations, but detailed routing still had 108 violations at 70 % and 244 at 75 % when the runs were stopped after 31 and 26 iterations, all on met1 at Q and Q_N. The cell before the repair stopped in global routing with GRT-0116 at both utilisations (1 and 6 overflows).
