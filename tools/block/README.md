# Block tools

These tools serve the monitor block. Both read the structural netlist block/udm_monitor.v, which holds one module with input, output and wire declarations and instances connected by name, and nothing else.

```
python3 tools/block/schematic.py block/udm_monitor.v --cells 'cells/*/udm_*.spice' \
    $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice --out build/block/udm_monitor.spice
python3 tools/block/ring_frequency.py block/udm_monitor.v --liberty build/lib/udmon_tt.lib \
    --spef build/block/udm_monitor.spef --ring inv_ring nand2_ring
```

## Schematic

schematic.py writes the block's SPICE subcircuit for LVS and the benches. Its ports are the module's ports, bit by bit in declared order, then VPWR and VGND. Each instance takes the port order of its cell's .subckt line in the given SPICE files, and its VPWR and VPB pins go to VPWR and its VGND and VNB pins to VGND, because the structural netlist carries no supplies. An unreadable statement, a missing endmodule, a port without a direction, an unknown cell or pin, a cell pin left out, a supply pin connected in the netlist, an undeclared net and an instance named twice each stop the tool with the line, and no file is written.

## Ring frequency

ring_frequency.py predicts the frequency of each ring from Liberty, as the second calculation beside the monitor bench. A ring is named by the prefix of its nets (inv_ring for inv_ring_0 to inv_ring_30), and its stages are found by following the driver of each net back to the ring net on its input, which must close over every ring net. A stage's load is the routed net's total capacitance in the SPEF plus the Liberty capacitance of every pin on that net. One lap is a rising and a falling output at every stage, each taken from cell_rise or cell_fall at the stage's load and at the transition of the opposite edge from the stage before. The transitions are iterated from 80 ps until they move by less than 1 fs, in at most 50 passes. A ring that does not close, a stage with no arc from its ring input, a ring net missing from the SPEF, a SPEF without *C_UNIT and a line that cannot be read each stop the tool, and nothing is printed.
