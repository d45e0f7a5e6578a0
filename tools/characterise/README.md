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

## Flip-flops

A cell whose entry in cells/library.toml has an `ff` group, written as Liberty's (clocked_on, next_state, clear, preset, clear_preset_var1 and var2), is characterised as a flip-flop. The characteriser takes toggling flip-flops with a clear and a preset, such as udm_tffpc_1, and refuses other ff groups with the reason. Its runs need a decision after each transient, so one interactive ngspice process (`ngspice -p`) keeps the models loaded and takes one transient at a time, each with piecewise-linear sources of 16 points that `alter` rewrites. Each flip-flop has two jobs per corner, `--part arcs` and `--part constraints`, which jobs.mk starts before every other job, and the `liberty` step joins the parts and refuses a cell that lacks one.

| item | value |
|---|---|
| clock to output | rising_edge, non_unate, from two clock cycles after a clear, so that each output rises and falls once; both outputs carry the table's load |
| clear and preset to output | preset and clear arcs at both clock levels, with the other pin released; the release of the preset while the clear is held gives the preset arc's other edge |
| energy | each event less the input's own energy and the charged load's C V^2, shared equally by the two outputs that it switches; an input's own energy is that of an edge that changes no output (the clock's rise under a held preset, its fall in normal operation) |
| windows | every edge is followed by 2.5 ns and five time constants of 30 kohm per unit of drive at the load, and the outputs must have settled within 1 % of their rails |
| time step | at most a tenth of that time constant, and no less than 20 ps; ngspice refines it at every corner of the sources and on every edge |
| recovery, removal | of clear and preset against the rising clock, 3 by 3 tables over the clock's and the pin's slews 0.01, 0.1225 and 1.5 ns, outputs at 9.1 fF, each point the worst over six histories of the pin |
| pulse widths | clock high and low from either stored state, clear and preset low at either clock level, each the widest of its sides, at the same three slews; a pulse narrower than its ramp is a triangle with the same slopes |
| leakage | every static state at both clock levels, each held for 1 ms in a transient, with gmin 1e-15 S |

A constraint is the least offset or width at which every output lies within 10 % of its rail at the end of the trial, found by bisection. The search for a recovery or removal tries the previous table point's value plus and minus 50 ps (0.2 ns and half the ramps for the first point), and the search for a pulse width tries 0.2 ns and half the ramp, plus and minus 0.1 ns and half the ramp. It widens the bracket until one end fails and the other passes, and halves it until it is no wider than 0.5 ps or 10 % of the value. A search of more than 24 transients, or one whose end never fails or never passes, stops the job with the cell, the corner and the table point. The table takes the passing end, so that the cell works at the table's value. Bisection assumes that the result changes once across the bracket, and it cannot see a second change that no trial falls on.

A clear or preset reaches Q and Q_N before the master has taken the new state from the inner copy of Q_N, so a rising clock edge soon after a short pulse can still find the old state in the master. A recovery or removal therefore depends on how long the pin was asserted, and each table point is the worst over six histories of the pin: asserted from the operating point, and asserted from the other state, which the other pin set and released, for 1, 1.5, 2 and 3 times its min_pulse_width at the pin's slew and for 5 ns and two ramps. The widths are found first for this reason. The recovery searches the pulse of the min_pulse_width first and the removal the long pulse, each from the previous point's value. Every other history is then tried once at the value found, and a history that fails there is searched upwards from that value, so the table's value passes after all six. Pulses of other lengths, and pulses that begin while the clock is high, are not simulated. A recovery set by the shortest pulse lies far above the value from the operating point, and signoff's arcs check, which starts each recovery from the operating point, calls the recovery of CLR_B too long for that reason (signoff/pending).

A pulse width must also keep the delay of every output that the pulse moves at most 4 % longer than after a long pulse (5 ns and two ramps) with the same slew, load and side. Near the functional limit the flip-flop still toggles, but its clock-to-output delay grows far beyond the Liberty's tables, which are measured with the master settled. The delay runs from the 50 % crossing of the rising clock edge, which ends a low pulse and starts a high one, or of the leading edge of a clear or preset pulse, to the output's last 50 % crossing. The long pulse is simulated once for each pin, side and slew, and it stops the job if its outputs do not reach their new levels, as does a trial whose outputs end at their levels with no crossing to time. The limit is 1 % inside the 5 % that the project allows, so that it also holds between the table's slews. The clock's two widths are found together. The high pulse is found first, at half the limit (2 %), and the low pulse is then judged in the fastest clock that both widths allow: a toggling rising edge, a high phase of the high width, the low pulse, the timed rising edge and a second high phase of the high width. Its delays carry the push-out of both phases, and must stay within 4 % of the long pulse's, so that every clock that the two widths allow meets the tables. The Liberty's min_pulse_width groups carry the figure as violation_delay_degrade_pct, as the kit's constraint groups do, and recovery and removal keep the functional rule alone.

The assertion of the preset with the clear held is slower than with the clear released (8 % at tt for Q_N falling at slew index 3), and it is not in the tables, as in the kit's flip-flops.

## Checks of the figures

signoff's arcs check simulates one point of each delay and slew table again, and the energy, pin capacitance and leakage. Two tests of the project's own compare other figures:

- tests/characterise/test_second_simulation.py runs udm_inv_1 at tt again at slew index 3 and load index 3 with a tenth of the time step. Delay and slew must agree within 1 % or 1 ps and the energy within 2 %.
- tests/characterise/test_sequential_second_simulation.py searches the recovery of PRE_B and the CLK low pulse of udm_tffpc_1 at tt again, at the middle of the tables, with a tenth of the time step and a resolution ten times finer, the recovery after the history that set the table's point. Each must agree with the table within 12 % or 2 ps, and must differ from the removal and the high pulse by more than that, so that a swapped table is caught. The recovery must also hold at the table's value after each of the other five histories. It also simulates again the preset's release with the clear held (PRE_B to Q falling), which signoff's arcs check does not reach.
- tests/characterise/test_input_capacitance.py compares the capacitance of pin A of udm_inv_1 at tt with a gate-area estimate from the kit's BSIM4 parameters (toxe, dlc, cgso, cgdo, cf) and the extracted wiring capacitance of the net.

The extracted-netlist sizing decks of udm_nand2_1 (benches/sizing/nand2_extracted_tt.sp and _ss.sp) measure the same delays at 80 ps and 10 fF with their own ngspice measures, and give 129.8 ps rise and 121.0 ps fall for input A at tt, where the tt Liberty interpolates 129.8 ps and 121.0 ps.
