# udmon

udmon is a standard-cell library for sky130A and a process-monitor block built from it. The cells are the logic gates, the toggle flip-flop with preset and clear and the 2-to-4 address decoder of the thesis "An Efficient Architecture of 8-bit CMOS Analog-to-digital Converter" (Chapter 3), re-sized so that every output rises and falls in the same time, plus a header power switch and an always-on buffer. Every cell fits the rows of sky130_fd_sc_hd, so udmon cells and kit cells abut in one row and share the kit's tap cells. The monitor block holds one ring oscillator for each gate type, divides each ring down and selects one source onto a single pad net.

Each cell is described once, in C++17, and the project's geometry core turns the description into GDS, a Magic .mag and a LEF abstract. The schematic (SPICE) is written separately and is never derived from the layout. The project's characteriser simulates the netlist that `signoff extract` writes in ngspice at tt and ss and writes Liberty, and the Verilog models take their function and specify delays from the tt Liberty. Sign-off is done by the machine's `signoff` command on signoff/udmon.toml.

## Building and checking

| command | what it does |
|---|---|
| `make` | builds udmgen with CMake, writes the views of every cell, extracts them with `signoff extract`, characterises them, places and routes the monitor block, judges its mon_out sources in the project's own ff run, runs `signoff run signoff/udmon.toml` and then the project's area check and the comparison of doc/cells.rst with the run |
| `make check` | the same views, characterisation, block and ff run, then the unit tests under CTest, then the same sign-off run and reports, then the tests that read that run's figures |
| `bash .ci/run` | on a fresh machine, installs what is missing, runs `make check` and prints the time of each stage against its budget |

The targets `views`, `extract`, `characterise`, `block`, `ff`, `signoff`, `report`, `test`, `test-after-signoff` and `clean` run single steps, and `make doc` writes doc/cells.rst from a fresh sign-off run. The cells to build are set by `CELLS` in the Makefile, the flip-flops among them by `SEQUENTIAL` and the corners by `CORNERS`. Characterisation runs one ngspice job per combinational cell and corner and two per flip-flop and corner, the flip-flops' first, as many at once as there are cores, and prints the transient count and time of each job. No test or tool stops a run after a number of seconds, because the machines are shared and a slow run is not a wrong one. Each run is bounded by its work instead (simulated time, transients, bisection steps and iterations), and a hung process is left to CI's own limit.

The LEF in lef/, the Liberty in lib/ and the Verilog models in cells/ are committed, and the sign-off run requires each to equal the one just built. After a change that moves them, `make update` copies the built files over the committed ones.

The specification (doc/spec.rst) sets the limits, and signoff/udmon.limits.toml holds them as one row for each limit and cell, which the sign-off run judges through the balance and compare benches in benches/ at tt and ss. signoff's own area figure for such a row is the bounding box of every layer, so tools/report/area_check.py judges the area rows on the placement area that the lvs check reports.

The monitor block (doc/monitor.rst) is a structural netlist of udmon cells, block/udm_monitor.v, that OpenROAD-flow-scripts places and routes on the sky130hd platform with the udmon LEF, Liberty and GDS added and with no buffering or resizing. Sign-off checks the routed GDS with DRC and LVS, extracts the block as a cell whose schematic is written from the netlist, and runs the monitor bench on it at tt and ss. ff is not a sign-off corner, so tools/block/ff_frequency.py judges the mon_out sources at ff on the same extraction, and tests/block/test_gate_level.py simulates the dividers and the selection at gate level with SDF from the Liberty.

The last line of a sign-off run is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending, the one list of unmet items. Rows keyed `udmon:` are matched by signoff against the failing checks, and a row under which nothing fails makes the run fail. Rows keyed `plan:` are the project's own and name each planned cell, ring, bench, fault and document that is not built yet. `SIGNOFF FAIL` and `SIGNOFF ERROR` make `make` and CI fail.

## Tools

| tool | used for |
|---|---|
| g++ (C++17), CMake, make | the geometry core and udmgen |
| Boost (Boost.Polygon), GoogleTest | shape merging, unit tests |
| Magic, Netgen, KLayout, ngspice | unit tests and sign-off |
| Python with the klayout module, at `$PYTHON_EXE` (default /opt/eda/bin/python3) | unit tests and the pin metal of the routed block |
| python3 (3.11 or later) with NumPy, pytest and the klayout module | the characteriser, its tests, the block tools' tests and the sizing decks' check |
| Icarus Verilog, OpenSTA (`sta`) | the gate-level test of the monitor block |
| sky130A in `$PDK_ROOT` (default /opt/pdk) | layers, rules, device models and kit cells |
| OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow), with OpenROAD, Yosys and KLayout | the monitor block's placement and routing |
| `signoff` | DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, specification and routed-block checks |

## Outputs

| path | contents |
|---|---|
| build/bin/udmgen | the layout generator |
| build/gds/CELL.gds | GDS of each cell |
| build/mag/CELL.mag | Magic view of each cell |
| build/lef/CELL.lef | LEF abstract of each cell |
| build/extracted/CELL.spice | netlist with parasitics from `signoff extract`, the one that is simulated |
| build/characterise/CORNER/CELL.json | the characterised figures of a cell at a corner, with the run folder beside it |
| build/lib/udmon_CORNER.lib, build/verilog/CELL.v | Liberty per corner and Verilog models, compared with lib/ and cells/ |
| build/block/udm_monitor.odb, .gds, .spef, .spice | the routed monitor block, its parasitics from the flow and its schematic written from the netlist; the flow's own folders and flow.log beside them |
| build/signoff/udmon/report.json | verdict, figures and the items of every check, with each tool's log beside it |
| build/signoff/udmon/spec/BENCH/CORNER/run.log | the log of each bench run, read by tools/report |

## Source layout

| folder | contents |
|---|---|
| geometry/ | the C++17 geometry core |
| cells/ | one folder per function (cells/inv/ holds udm_inv_1 and udm_inv_4, cells/tffpc/ the toggle flip-flop udm_tffpc_1 with its island builder and written Verilog model), with each cell's description, schematic and generated Verilog model; cells/library.toml gives each cell's function and drive for characterisation |
| lef/, lib/ | the committed LEF abstracts and the Liberty of each corner (udmon_tt.lib, udmon_ss.lib) |
| tools/ | udmgen, the characteriser in tools/characterise, the area check and cells page in tools/report, and the block's schematic writer and ring-frequency prediction in tools/block |
| block/ | the monitor's netlist and its generator, the flow configuration, the power grid and its check |
| tests/ | GoogleTest cases of the geometry core (tests/unit), pytest cases of the characteriser (tests/characterise) and the report tools (tests/report), the second-source checks of the compare and monitor benches (tests/benches), the block tools, the flow's supply check and the block's start-up cases (tests/block), the checks of the sizing decks and sweep (tests/sizing) and the scripts they call, the inputs of the project's own cases (tests/cases) and the patches of the planted faults that sign-off's faults check applies (tests/faults) |
| benches/ | the balance and compare benches of each cell, the monitor bench, and the sizing decks and records in benches/sizing |
| doc/ | the specification (spec.rst), the cells beside the kit (cells.rst, generated), the monitor block (monitor.rst) and the design review table (design_review.rst) |
| signoff/ | udmon.toml, udmon.limits.toml (the specification's rows) and pending |
| .ci/ | the CI script |
