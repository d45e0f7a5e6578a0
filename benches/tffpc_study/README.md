# Schematic study of udm_tffpc_1

The decks tffpc_tt.sp and tffpc_ss.sp place, side by side in one transient, the forms of a toggle flip-flop with active-low preset and clear:

- nand: the NAND-only form, the classic positive edge-triggered D flip-flop of six kit sky130_fd_sc_hd__nand3_1, with D taken from Q_N. PRE_B enters the gates of g1 and Q and CLR_B those of g2, g4 and Q_N, as in the 7474. Every gate needs three inputs, so nand2_1 has no place. The input that switches on the clock edge takes pin A, next to Y.
- equal: the master-slave form of cells/tffpc/udm_tffpc_1.spice with every device 0.65 um wide.
- chosen: the schematic cells/tffpc/udm_tffpc_1.spice itself, the drawn cell.
- c1 to c4: sizing candidates of the master-slave form, in the parametric copy tffpc_ms of forms.sp, which has the schematic's devices and nets and one n and one p width per group.
- previous: the drawn cell before its repair, in which CLK drove the master gate's p device and both keepers directly.
- b1 to b6: the buffered form before the second stage y, in which Q_N and the inner copy of Q_N took their gates from sf (tffpc_buffered).
- dfbbp: the kit's sky130_fd_sc_hd__dfbbp_1 with D on Q_N, SET_B on PRE_B and RESET_B on CLR_B.

The cell buffers its clock as dfbbp_1 does. CLK drives one inverter (clkn), a second inverter makes clkp, and every transmission gate and keeper takes its gates from clkn and clkp. Q is an inverter on the slave node s, and Q_N is an inverter on y, a second stage on s, which also drives the inner copy of Q_N that feeds the master. The slave's forward gate sf drives only the slave keeper.

Every form has its own supply and its own ideal clock, a straight ramp of 80 ps from 20 % to 80 % (133.3 ps rail to rail) rising at 1, 3 and 5 ns. CLR_B is low until 200 ps, so each form starts cleared, and PRE_B stays high. Q and Q_N each drive 10 fF. Q rises on the first rising edge and falls on the second. Delays run from 50 % of CLK to 50 % of the output, and rise and fall name the output's edge. Imbalance is abs(rise - fall) / mean. Energy is the energy drawn from the form's supply and clock over one cycle of Q (0.9 ns to 4.9 ns), loads included. Glitch is the largest move of Q or Q_N, in % of the supply, while CLK falls and stays low. The corners are tt at 1.80 V and 25 C and ss at 1.60 V and 100 C, on schematics without parasitics. The time step is 5 ps.

The groups of the master-slave form, each with one n and one p width, are the clock inverter, the pre and clr inverters, the master gate and keeper, the master AOI, the slave gate and keeper, the slave OAI, the Q inverter, and the Q_N inverter with the master's inner copy of Q_N.

## Running

```
python3 benches/tffpc_study/study.py
```

study.py copies both decks and the files that they include (forms.sp, candidates.sp, measure.sp and the schematic) into a scratch folder once, then runs each deck there in one ngspice process on one thread, with a `.spiceinit` that sets `num_threads=1`. Both corners therefore see the same schematic even while it is being edited. A run takes about a minute. `--candidates FILE` runs another set of benches in place of candidates.sp, and `--record FILE` also writes the output to FILE after the command. `PDK_ROOT` defaults to /opt/pdk.

A deck can also be run by hand, with `PDK_ROOT` set, from a folder that holds a `.spiceinit` with `set num_threads=1`:

```
OMP_NUM_THREADS=1 ngspice -b /path/to/benches/tffpc_study/tffpc_tt.sp
```

Each deck prints, for every bench, the lines `figure` (rise, fall, imbalance and mean of Q and of Q_N), `energy`, `glitch` and `levels` (Q and Q_N 50 ps before each CLK edge and at the end), and for the master-slave benches a `sizes` line with each group's widths read back from the simulated devices.

study.py reads these lines and judges every bench against the specification's 10 % imbalance on both outputs at both corners, and a candidate's delay against the dfbbp bench: the mean delay of its slower output must be at most dfbbp_1's at both corners. It prints one line per bench with the signed imbalance of each output at each corner, the worse output and corner, the delay as a ratio to dfbbp_1's, the energy and the glitch, then the sizes and the best-centred candidate: the one within the delay limit with the least worst imbalance, to 0.1 %, and ties going to the lower delay. A missing or garbled figure, or a wrong level, stops the study with a message that names the bench and the figure, and a non-zero exit.

## Results

From `python3 benches/tffpc_study/study.py --record benches/sizing/records/udm_tffpc_1_second_stage.txt`, on schematics:

| form | tt Q rise / fall (ps) | tt Q_N rise / fall (ps) | ss Q rise / fall (ps) | ss Q_N rise / fall (ps) | worst imbalance | delay tt / ss | energy tt / ss (fJ) |
|---|---|---|---|---|---|---|---|
| NAND-only | 228.0 / 382.0 | 215.9 / 402.5 | 344.2 / 594.4 | 317.4 / 636.8 | 67.0 % | 0.871 / 0.856 | 174.5 / 138.1 |
| previous drawn cell | 279.5 / 236.4 | 352.0 / 366.6 | 448.2 / 372.0 | 545.8 / 565.1 | 18.6 % | 1.012 / 0.997 | 158.4 / 125.0 |
| buffered, Q_N from sf (b4) | 269.8 / 277.1 | 358.5 / 349.1 | 406.9 / 433.0 | 552.0 / 533.1 | 6.2 % | 0.996 / 0.974 | 177.4 / 139.7 |
| drawn cell (chosen) | 297.1 / 293.6 | 330.7 / 317.4 | 448.5 / 456.1 | 505.1 / 499.9 | 4.1 % | 0.913 / 0.902 | 185.3 / 145.7 |
| sky130_fd_sc_hd__dfbbp_1 | 386.0 / 324.1 | 331.6 / 333.0 | 599.0 / 515.2 | 516.4 / 517.0 | 17.4 % | 1.000 / 1.000 | 174.2 / 135.7 |

In the NAND-only form each output rises one gate after the clock gates g2 or g3 and falls one gate later still, after the other output has risen through the output SR latch. Its fall is 150 ps to 320 ps later than its rise, whatever the sizes.

The previous drawn cell drove the master gate's p device and the keepers' clocked devices from CLK and the rest from its local clkn. Right after CLK fell, the master keeper's p device was still on and fought the transmission gate, and the master's forward gate rose through two series p devices of 0.65 um, so on its extraction Q fell 57 % later after a CLK low phase of 0.6 ns than after a settled clock, at ss. Its CLK pin carried the clock inverter and four clocked gates. history.py gives the schematics of both forms beside dfbbp_1 (record udm_tffpc_1_second_stage_history.txt): CLK capacitance 1.84 fF against 4.30 fF at ss, and toggle limits of 1.57 GHz against 1.41 GHz.

The slave's transmission gate now opens its p device on clkn, one inverter after CLK, and its n device on clkp, two inverters after. The slave node s therefore rises early and falls late, the reverse of the previous cell, and the Q inverter is skewed towards its n device. Taken from sf, Q_N was two stages behind s, and the slave's OAI21 with its series devices drove Q_N, the inner copy, the keeper and a long wire. On the extraction of that 40-device drawing Q_N came 330 ps after Q at ss, and the cell was 1.17 and 1.14 times dfbbp_1's delay at tt and ss (record udm_tffpc_1_extracted_drawings.txt, attempt 1). The second stage y on s, a light inverter that drives only the Q_N inverter and the inner copy, brought Q_N within 10 ps of Q on the same extraction (attempt y_clock), and wider clock inverters (n 0.65, p 0.84 um) raised the toggle limit above dfbbp_1's.

The drawn cell is centred on its own extraction. With y's p device at 0.42 um Q_N fell late at ss (9.5 %), and 0.50 um centres it between the corners (records udm_tffpc_1_extracted_y.txt and udm_tffpc_1_extracted_drawings.txt). The final layout adds met1 landings of via1 size on Q and Q_N for the router (attempt 4). On its extraction, in the sign-off run of make check on the working tree of 2026-12-21 (benches balance_udm_tffpc_1 and compare_udm_tffpc_1), Q rises and falls in 439.0 / 436.7 ps at tt and 674.8 / 691.7 ps at ss, and Q_N in 490.9 / 489.1 ps and 767.0 / 780.1 ps, a worst imbalance of 2.5 % and 0.91 and 0.89 times dfbbp_1's delay.

extracted_widths.py edits device widths, gates and added devices in an extracted netlist and gives the four delays after a settled clock and after a short CLK low phase at tt and ss. The drain and source areas scale with the width and the perimeters grow with it, while the wiring stays as extracted, so a chosen width is always drawn and extracted again. The attempts of extracted_widths.json were run on the extraction of the 40-device drawing, which was not committed, and those of extracted_widths_y.json on that of the 42-device drawing before y was widened.

All figures of study.py and history.py are of schematics without parasitics. The records udm_tffpc_1_buffered.txt and udm_tffpc_1_buffered_history.txt were made before the second stage y, when tffpc_ms was the 40-device buffered form (now tffpc_buffered).

## Clock history

history.py runs every bench of candidates.sp at tt and ss in a clock of its own and gives, for each, the settled CLK-to-output delays, the shortest CLK low phase and high phase at which no delay grows more than 4 % (the characteriser's rule, each phase with the other one long), the worst move after that low phase, the highest 50 % duty clock that Q follows over eight rising edges, and the CLK capacitance (the greater charge over a rising edge, over the supply). Each bench runs in its own ngspice process on one thread, eight bisection rounds of the three searches at once, between 0.15 ns and 1.6 ns for the phases and 0.3 ns and 2 ns for the period. `--only` picks benches, `--jobs` sets the processes at once, and `--record` writes the output after its command. A failed settled measure, a wrong level at the end of the settled case or a search that never passes stops it with a message and a non-zero exit.

## Tests

tests/tffpc_study/test_study.py checks the judge on made-up figures (the worse output and corner in both orders, the 10 % limit just past and just under on either edge, the delay limit, the tie rule, missing and garbled figures, a failed measure from a stand-in ngspice), that tffpc_ms has the schematic's devices and nets, and that Q rise of c1 at tt in the study holds within 0.5 % when c1 alone is simulated at a tenth of the time step. Q rise and fall of c1 differ by more than 1 %, which the test checks, so the bound also fails a fall taken for a rise. tests/tffpc_study/test_history.py checks history.py's judges on made-up figures (a delay just past and just under 4 % on each edge, a wrong end level, a missing measure, a missed toggle at the first, a middle and the last edge, the search's passing end and a search that never passes, a garbled figure and garbled candidates), and tests/tffpc_study/test_extracted_widths.py checks the width edits and the figure reader of extracted_widths.py.

tests/tffpc_study/CMakeLists.txt registers them as tffpc_study.judge, tffpc_study.time_step (about 45 s on one thread), tffpc_study.history and tffpc_study.extracted_widths.
