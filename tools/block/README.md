# Block tools

These tools serve the monitor block. schematic.py, ring_frequency.py and ff_frequency.py read the structural netlist block/udm_monitor.v, which holds one module with input, output and wire declarations and instances connected by name, and nothing else.

```
python3 tools/block/schematic.py block/udm_monitor.v --cells 'cells/*/udm_*.spice' \
    $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice --out build/block/udm_monitor.spice
python3 tools/block/ring_frequency.py block/udm_monitor.v --liberty build/lib/udmon_tt.lib \
    --spef build/block/udm_monitor.spef --ring inv_ring nand2_ring
```

## Schematic

schematic.py writes the block's SPICE subcircuit for LVS and the benches. Its ports are the module's ports, bit by bit in declared order, then VPWR and VGND. Each instance takes the port order of its cell's .subckt line in the given SPICE files, and its VPWR and VPB pins go to VPWR and its VGND and VNB pins to VGND, because the structural netlist carries no supplies. An unreadable statement, a missing endmodule, a port without a direction, an unknown cell or pin, a cell pin left out, a supply pin connected in the netlist, an undeclared net and an instance named twice each stop the tool with the line, and no file is written.

## Pin metal

pin_metal.py draws the metal under the block's own pins in the routed GDS, in place, as the last step of the block flow.

```
$PYTHON_EXE tools/block/pin_metal.py build/block/udm_monitor.gds
```

The flow streams each DEF pin only as a shape on the pin layer of its metal (met3.pin for the signal ports), while the mask and every extraction take the drawing layer. Where the router's wire stops short of the pin's centre, the port label then lies on no metal, and sign-off's extraction of the block leaves the port unconnected. The tool copies every pin shape of the top cell on met1 to met5 onto that metal's drawing layer. The pins of the cells are left alone. A file that cannot be read, more than one top cell and a top cell without any pin shape each stop the tool, and nothing is written.

## Ring frequency

ring_frequency.py predicts the frequency of each ring from Liberty, as the second calculation beside the monitor bench. A ring is named by the prefix of its nets (inv_ring for inv_ring_0 to inv_ring_30), and its stages are found by following the driver of each net back to the ring net on its input, which must close over every ring net. A stage's load is the routed net's total capacitance in the SPEF plus the Liberty capacitance of every pin on that net. One lap is a rising and a falling output at every stage, each taken from cell_rise or cell_fall at the stage's load and at the transition of the opposite edge from the stage before. The transitions are iterated from 80 ps until they move by less than 1 fs, in at most 50 passes. A ring that does not close, a stage with no arc from its ring input, a ring net missing from the SPEF, a SPEF without *C_UNIT and a line that cannot be read each stop the tool, and nothing is printed.

## ff frequency

ff_frequency.py checks the fastest mon_out source at the ff corner of the plan (ff models, 1.95 V, -40 C), which is not a sign-off corner. It runs one ngspice transient of the extracted block, on one thread, with a copy of the extracted netlist in its own folder.

```
python3 tools/block/ff_frequency.py --out build/block/ff_frequency.txt
```

The bench puts 50 fF on mon_out and holds sel[0] low. rst_b is low at the operating point and released before en rises at 0.2 ns, so the dividers start cleared and run as in use. The transient runs to 20 ns with a step of at most 2 ps. The rings are found in block/udm_monitor.v by the prefix of their nets (inv_ring for inv_ring_0 to inv_ring_30), and each divider by following the flip-flops from the ring's last net, CLK to Q_N to the next CLK. `--ring` limits the run to the named rings.

Each ring's frequency is taken from the rising edges of its last net between 0.2 ns and 20 ns, over the whole periods from the first to the last, and the first divider stage's from the rising edges of its Q in the same way. No edge is left out, because the first rising edge of a ring's last net already follows a whole lap. A source runs at its ring's frequency over 2 to the power of the number of divider stages. The table gives these figures for every ring, followed by the line `fastest_source_mhz = <value>` and the verdict, and the same text is written to the file given by `--out`.

| Figure | Source |
| --- | --- |
| ring MHz | mean spacing of the ring's rising edges |
| source MHz | ring MHz over 2 ** divider stages |
| first-stage ratio | first stage's frequency over the ring's |

`make ff` runs it after the block flow and leaves the report in build/block/ff_frequency.txt, whose ring rows tests/block/test_ff_frequency.py reads back with read_report() and compares with a ring of the separately extracted cells. The fastest source is judged against the max of the row mon_out_max_frequency_ff in signoff/udmon.limits.toml, which must be in MHz. The run fails when the fastest source is over that max, or when a first-stage ratio lies outside 0.49 to 0.51, because the source figure assumes that every stage divides by two.

A missing or unreadable structural netlist, extracted netlist or model library, a ring that is named but absent, a ring that clocks no divider, and an extracted block whose ports differ from en, sel[0], rst_b, mon_out, VPWR and VGND each stop the tool before ngspice starts. A missing ngspice, an error in its log, a non-zero exit, a run longer than an hour, and a waveform table that lacks a column, holds a value that is unreadable or not finite, or ends before 20 ns each stop it too. So does a net with fewer than two rising edges in the window. The exit status is then 1, and no report is written.

Only the first divider stage is simulated at ff. The later stages need more than 20 ns to toggle and are not checked here.
