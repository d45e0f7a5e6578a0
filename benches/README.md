# Benches

Each cell has two benches, plain ngspice decks that `signoff run` simulates at tt and ss on the extracted netlists, with the models, temperature, supply parameter `vdd` and cells supplied by signoff. Every input is an ideal ramp of 80 ps from 20 % to 80 % (133.3 ps rail to rail), and the output carries 10 fF for each unit of drive. The definitions of delay, imbalance and energy are those of doc/spec.rst.

| bench | prints |
|---|---|
| balance_CELL | rise_P_ps, fall_P_ps and imbalance_P_pct for each input P, and imbalance_pct, the worst input |
| compare_CELL | the same for the cell and, as kit_*, for its nearest kit cell, with mean_P_ps and energy_P_fj for each input, the worst mean_ps and energy_fj of each cell, delay_ratio and energy_ratio |
| history_udm_tffpc_1 | low_min_ps and high_min_ps from the Liberty, each output edge's delay after a settled clock (settled_q_rise_ps and the like) and in three short cases (short_low_, short_high_ and fastest_), history_pct, the toggle limits toggle_ghz and kit_toggle_ghz with toggle_ratio, and the CLK capacitances clk_capacitance_ff and kit_clk_capacitance_ff with clk_capacitance_ratio |
| release_udm_tffpc_1 | the corner Liberty's min_pulse_width, recovery_rising and removal_rising of PRE_B and CLR_B at the tables' middle slew (preset_width_ps, clear_recovery_ps and the like), and Q in each case as a share of the supply (preset_recovery_q, clear_recovery_q, preset_removal_q) |
| tff_pair | clock_mhz, first_mhz and second_mhz, the periods clock_period_ps, first_period_ps and second_period_ps, first_ratio (first stage over clock) and second_ratio (second stage over first) |

udm_tffpc_1 is clocked instead: CLK carries the ramp, Q and Q_N each carry 10 fF, and the cell is cleared first and then clocked twice, so each output rises and falls once. Its benches print rise_q_ps, fall_q_ps, imbalance_q_pct and the same for q_n, and the compare bench measures sky130_fd_sc_hd__dfbbp_1 with D on Q_N beside it. A flip-flop's energy per output transition is the supply energy over two CLK cycles, in which Q rises and falls once, plus the CLK driver's charge on both rising edges, halved. history_udm_tffpc_1 is a command bench, benches/history_udm_tffpc_1.py, because the shortest legal clock phases come from the corner's Liberty. It writes its own decks around $SIGNOFF_NETLIST, which holds both udm_tffpc_1 and the kit's sky130_fd_sc_hd__dfbbp_1 extracted from their layouts, and doc/spec.rst gives its cases. tffpc_async asserts PRE_B, CLR_B and both together with CLK held low and then held high, and prints each output's level during and after every assertion (q_preset_clk_high_v and the like), which the tffpc_* rows bound.

release_udm_tffpc_1 is a command bench, benches/release_udm_tffpc_1.py, which reads its limits from the corner's Liberty as the history bench does. It holds three udm_tffpc_1, one for each case. In each, the other pin sets the other state and is released at 0.2 ns, and the pin is pulled low at 3 ns for its min_pulse_width and released at its recovery_rising before CLK (PRE_B and CLR_B), or for 1.4 times its min_pulse_width and released at its removal_rising after CLK (PRE_B). CLK rises once. Every edge is a straight ramp of the tables' middle slew, 0.1224745 ns from 20 % to 80 %, the offsets are taken between 50 % points, and Q and Q_N carry 10 fF. Q is read 2.5 ns after the later of the release and the CLK edge, and the release_* rows require the edge taken after each recovery (Q low after the preset, high after the clear) and ignored after the removal (Q high).

A multi-input cell switches one input at a time while the others are high, each in its own window that starts after the output has settled. In a compare bench the two cells have separate supplies and input sources, so that each cell's supply charge and input charge are integrated apart. The kit cell is instantiated by name, and signoff supplies it extracted from the kit's own layout.

The monitor bench runs on the routed block udm_monitor, extracted like a cell, with 50 fF on mon_out. rst_b is low from the start and rises at 1 ns, before either ring's first edge, en rises at 0.2 ns and sel[0] at 10 ns, in one window of 20 ns. It prints each ring's frequency on the net of its last stage (inv_ring_mhz, nand2_ring_mhz), over two periods of the inverter ring and one of the NAND2 ring, because at ss the NAND2 ring's period is 6.8 ns. The first two stages of each divider are judged from one high time each, because a stage's Q is high for one period of its clock. inv_div1_ratio is half the ring's period over the high time of the first stage, 0.5 when the stage divides by two, and inv_div2_ratio is the same for the second stage, 0.25 when it divides by four. At ss the second stage of the NAND2 ring falls after the window, so nand2_div2_down and nand2_div2_ratio may fail there and its row is judged at tt. No source's first edge reaches mon_out within the window, because it comes 16 ring periods after rst_b rises. mon_out_cleared_share is therefore the lowest level of mon_out over the whole window as a share of VDD, which holds only if rst_b cleared the fifth stages and neither selected source moved through the step of sel[0]. slowest_source_mhz and fastest_source_mhz are the rings' frequencies over 32, and tests/block/test_gate_level.py shows at gate level that mon_out runs at exactly that rate. tie_hi_min_v is the lowest level of the tie that holds the NAND2 ring's spare inputs and every PRE_B, while the rings run.

tff_pair holds two udm_tffpc_1 of a ripple divider. Each stage clocks the next from Q_N, and a third udm_tffpc_1 takes the second stage's Q_N on its CLK pin, so every Q_N carries the CLK pin of a following stage and 3 fF of wire. rst_b clears all three from the start and rises at 0.2 ns, and PRE_B is high. The clock is an ideal source at 386 MHz with the 80 ps ramp. That was the frequency of the udm_inv_1 ring at tt before the dividers loaded its last stage (the sign-off run's monitor bench printed inv_ring_mhz = 385.965), and it stays above every ring's rate in the block. ss is clocked at the same rate, because the ring is slower at ss. Each frequency is taken from the rising 50 % crossings of CLK and of each stage's Q_N from the 8th clock edge to the 16th, which are 8, 4 and 2 periods. A single period of a Q_N differs by up to 0.4 % with the state of the stage that it clocks, and the window is one whole cycle of the three stages, over which these differences cancel. The first clock edge is at 1 ns, and the run is 44 ns long.

One bench can be run while designing:

```
signoff sim signoff/udmon.toml compare_udm_nand2_1 --corner ss
```

The sizing decks and the records of every sizing attempt are in sizing/.
