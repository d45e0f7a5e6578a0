# Characteriser

The characteriser simulates each cell's netlist from `signoff extract` (build/extracted/CELL.spice, with the parasitics setting of signoff/udmon.toml) in ngspice and writes Liberty for each corner and the Verilog models. One ngspice process serves one cell at one corner. It loads the kit's combined models (`libs.tech/combined/sky130.lib.spice`, section named by the corner's process) once and runs every table point in its `.control` section, because loading the models takes about 8 s. The corners, with their process, supply and temperature, are the `[[corner]]` entries of signoff/udmon.toml, and the function and drive of each cell come from cells/library.toml.

```
python3 tools/characterise/characterise.py cell udm_inv_1 --corner tt
python3 tools/characterise/characterise.py liberty --corner tt --out build/lib/udmon_tt.lib build/characterise/tt/*.json
python3 tools/characterise/characterise.py verilog udm_inv_1 --lib build/lib/udmon_tt.lib --out build/verilog
```

`make characterise` runs these through tools/characterise/jobs.mk, one job per cell and corner and as many jobs at once as there are cores, with one thread for every ngspice. ngspice takes its thread count from its own variable num_threads, which defaults to 2 and overrides OMP_NUM_THREADS, so each run folder gets a .spiceinit that sets it to 1. Two jobs of two threads each on a 2-core machine were measured 20 times slower than two jobs of one thread. Each job prints its transient count and times, and the `liberty` step prints the count of its corner and refuses to write a library of more than 2,000 transients, the budget of release 1 for each corner.

## Method

| item | value |
|---|---|
| delay | 50 % of the input to 50 % of the output |
| slew | 20 % to 80 % (or 80 % to 20 %) of the output, with slew_derate_from_library 1 |
| input | a straight ramp from rail to rail in slew / 0.6, so that the table's slew is its 20 % to 80 % time |
| input slews | 7 points, 0.01 ns to 1.5 ns in equal ratios |
| loads | 7 points, 0.5 fF to 166.6 fF in equal ratios, times the cell's drive |
| simulation | gear integration, reltol 1e-4, and a step of at most a twentieth of the input ramp or of twice the estimated output time constant |
| side states | every state of the other inputs in which the pin controls the output |

Each transient drives the pin up and then down, so it gives both output edges of one table point. The window after each edge allows five output time constants, estimated for 40 kohm per unit of drive, and the run fails if the output has not settled within 1 % of its rail before the next edge and at the end. Where an arc has several side states, every table point takes the slowest state's delay, and its slew and energy come from the same state.

The internal energy of an edge is the energy drawn from VPWR and VPB over the window, less the leakage over the same time, and for a rising output less the load's C V^2. The pin capacitance is the charge that the input source delivers over each edge divided by the supply, at the table point nearest the measurement point (slew index 3, load index 3); the greatest over the pin's arcs and side states is written. Leakage is solved for every input state with gmin set to 1e-15 S, because the default 1e-12 S across each junction adds picoamperes that no device draws.

A failed ngspice run, a log line that reports an error, a missing or garbled waveform file, an edge that never crosses a threshold and an output that does not settle each stop the job with the cell, the corner and the table point in the message, and no JSON is written, so make writes no Liberty. The run folder, build/characterise/CORNER/CELL, keeps the deck and the ngspice log, and the waveforms only when the run fails.

## Checks of the figures

signoff's arcs check simulates one point of each delay and slew table again, and the energy, pin capacitance and leakage. Two tests of the project's own compare other figures:

- tests/characterise/test_second_simulation.py runs udm_inv_1 at tt again at slew index 3 and load index 3 with a tenth of the time step. Delay and slew must agree within 1 % or 1 ps and the energy within 2 %.
- tests/characterise/test_input_capacitance.py compares the capacitance of pin A of udm_inv_1 at tt with a gate-area estimate from the kit's BSIM4 parameters (toxe, dlc, cgso, cgdo, cf) and the extracted wiring capacitance of the net.

The extracted-netlist sizing decks of udm_nand2_1 (benches/sizing/nand2_extracted_tt.sp and _ss.sp) measure the same delays at 80 ps and 10 fF with their own ngspice measures, and give 129.8 ps rise and 121.0 ps fall for input A at tt, where the tt Liberty interpolates 129.8 ps and 121.0 ps.
