# Schematic study of udm_tffpc_1

The decks tffpc_tt.sp and tffpc_ss.sp place, side by side in one transient, the forms of a toggle flip-flop with active-low preset and clear:

- nand: the NAND-only form, the classic positive edge-triggered D flip-flop of six kit sky130_fd_sc_hd__nand3_1, with D taken from Q_N. PRE_B enters the gates of g1 and Q and CLR_B those of g2, g4 and Q_N, as in the 7474. Every gate needs three inputs, so nand2_1 has no place. The input that switches on the clock edge takes pin A, next to Y.
- equal: the master-slave form of cells/tffpc/udm_tffpc_1.spice with every device 0.65 um wide.
- chosen: the schematic cells/tffpc/udm_tffpc_1.spice itself, the drawn cell.
- s1 to s9: sizing candidates of the master-slave form, in the parametric copy tffpc_ms of forms.sp, which has the schematic's devices and nets and one n and one p width per group.
- dfbbp: the kit's sky130_fd_sc_hd__dfbbp_1 with D on Q_N, SET_B on PRE_B and RESET_B on CLR_B.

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

From `python3 benches/tffpc_study/study.py --record benches/sizing/records/udm_tffpc_1_centred.txt`, with the drawn cell as chosen:

| form | tt Q rise / fall (ps) | tt Q_N rise / fall (ps) | ss Q rise / fall (ps) | ss Q_N rise / fall (ps) | worst imbalance | delay tt / ss | energy tt / ss (fJ) |
|---|---|---|---|---|---|---|---|
| NAND-only | 228.0 / 382.0 | 215.9 / 402.5 | 344.2 / 594.4 | 317.4 / 636.8 | 67.0 % | 0.871 / 0.856 | 174.5 / 138.1 |
| master-slave, equal stages | 214.0 / 246.9 | 398.4 / 336.5 | 320.0 / 389.2 | 618.7 / 519.0 | 19.5 % | 1.035 / 1.021 | 157.6 / 124.3 |
| drawn cell (chosen) | 279.5 / 236.4 | 351.9 / 366.6 | 448.2 / 372.0 | 545.8 / 565.1 | 18.6 % | 1.012 / 0.997 | 158.4 / 125.0 |
| sky130_fd_sc_hd__dfbbp_1 | 386.0 / 324.1 | 331.6 / 333.0 | 599.0 / 515.2 | 516.4 / 517.0 | 17.4 % | 1.000 / 1.000 | 174.2 / 135.7 |

In the NAND-only form each output rises one gate after the clock gates g2 or g3 and falls one gate later still, after the other output has risen through the output SR latch. Its fall is 150 ps to 320 ps later than its rise, whatever the sizes. The design review measured 196 ps and 348 ps for Q at tt; this bench gives 228 ps and 382 ps, 30 ps more on both edges, with nearly the same gap.

In the master-slave form the slave node s falls as soon as CLK opens the slave gate's n device, but rises only after clkn has fallen, which also turns off the slave keeper that holds s low. Q is one inverter after s and Q_N two stages after it, so the Q inverter is skewed towards its n device and the Q_N inverter towards its p device. With equal stages Q falls late and Q_N rises late.

The drawn cell is centred on its extracted netlist, not on the schematic: the long strap of s and the wiring across the cell make Q fall later there, so its schematic leans the other way (+16.7 % at tt and +18.6 % at ss here), while the extracted cell is within 4.7 % on both outputs at both corners (record udm_tffpc_1_extracted.txt). The lean candidates s1 to s9 were centred on the schematic before the master took its input from an inner copy of Q_N; with that second inverter on sf, none of them stays within dfbbp_1's delay at both corners. Their records are kept as attempts (benches/sizing/records/udm_tffpc_1_*.txt).

The glitch column of the record is taken from 1 ns after each rising CLK edge, so at ss it still holds the tail of an output's own edge. The signed-off figure is the balance bench's disturbance_pct, taken with the outputs settled.

All figures here are of schematics without parasitics.

## Tests

tests/tffpc_study/test_study.py checks the judge on made-up figures (the worse output and corner in both orders, the 10 % limit just past and just under on either edge, the delay limit, the tie rule, missing and garbled figures, a failed measure from a stand-in ngspice), that tffpc_ms has the schematic's devices and nets, and that Q rise of s5 at tt in the study holds within 0.5 % when s5 alone is simulated at a tenth of the time step. Q rise and fall of s5 differ by about 11 ps, so the bound also fails a fall taken for a rise.

tests/tffpc_study/CMakeLists.txt registers them as tffpc_study.judge and tffpc_study.time_step (about 45 s on one thread).
