# Inverter sizing

The deck inv_tt.sp, through inverters.sp, places candidate sizings of udm_inv_1 and udm_inv_4 side by side in one transient, together with the schematics from cells/inv/ and the kit cells sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__inv_4. Every inverter is driven by the same ideal input, a straight ramp from 0 to 1.8 V in 133.3 ps (80 ps from 20 % to 80 %). The 1x cells drive 10 fF and the 4x cells drive 40 fF. Delays are measured from 50 % of the input to 50 % of the output, and rise means Y rising. Imbalance is the difference between rise and fall delay divided by their mean. The corner is tt at 1.80 V and 25 C, and every device is simulated from its schematic without parasitics.

## Running

```
OMP_NUM_THREADS=1 ngspice -b benches/sizing/inv_tt.sp
OMP_NUM_THREADS=1 ngspice -b benches/sizing/inv_ss.sp
```

inv_ss.sp runs the same candidates at ss (1.60 V, 100 C), with delays at half that supply. The sizes were chosen at tt alone.

`PDK_ROOT` must be set, because ngspice expands it in the `.lib` and `.include` paths of the deck. The deck can be run from any directory, because the cell schematics are included relative to it. A run takes about 10 s, most of it for loading the models. The measurements are printed first, then one line for each sweep point with its sizes as read back from the simulated devices, then one line for each cell.

## Results

The sizes that balance at tt (points s8 and s13) and the kit cells, from inv_tt.sp on the schematic, before extraction:

| cell | p fingers x W (um) | n fingers x W (um) | load | rise (ps) | fall (ps) | imbalance | mean (ps) |
|---|---|---|---|---|---|---|---|
| udm_inv_1 | 2 x 1.00 | 1 x 0.52 | 10 fF | 81.4 | 81.3 | 0.1 % | 81.3 |
| udm_inv_4 | 5 x 1.00 | 3 x 0.45 | 40 fF | 103.7 | 103.6 | 0.1 % | 103.7 |
| sky130_fd_sc_hd__inv_1 | 1 x 1.00 | 1 x 0.65 | 10 fF | 120.9 | 68.2 | 55.8 % | 94.6 |
| sky130_fd_sc_hd__inv_4 | 4 x 1.00 | 4 x 0.65 | 40 fF | 120.9 | 68.2 | 55.8 % | 94.6 |

udm_inv_1 takes the full p width in both fingers and balances with a single n finger (point s8). The narrower p of points s1 to s6 also balances, but with a mean delay only 3 % under the kit cell's.

Six sites, the most that the area limit of 1.3 times the kit's inv_4 allows, hold five p fingers at the contacted pitch of the row template. udm_inv_4 therefore has 2.5 times the p width of udm_inv_1, not four times, and balances with three n fingers of 0.45 um (point s13). The balanced cell is about 10 % slower than the kit's inv_4 at 40 fF, because the kit cell's fast fall comes from an n width that balance does not allow. Four n fingers at the minimum width make the fall faster but leave an imbalance of 14.7 % (point s10). With an odd n finger count, one end of the n diffusion is Y rather than VGND.

The same cells in inv_ss.sp:

| cell | load | rise (ps) | fall (ps) | imbalance | mean (ps) |
|---|---|---|---|---|---|
| udm_inv_1 | 10 fF | 101.2 | 114.3 | 12.1 % | 107.8 |
| udm_inv_4 | 40 fF | 132.1 | 154.7 | 15.8 % | 143.4 |
| sky130_fd_sc_hd__inv_1 | 10 fF | 156.3 | 91.6 | 52.3 % | 124.0 |
| sky130_fd_sc_hd__inv_4 | 40 fF | 156.3 | 91.6 | 52.3 % | 124.0 |

At ss the n devices lose more drive than the hvt p devices, so both cells fall late and miss the 10 % imbalance target there. The sizes were then centred between tt and ss on the extracted netlists (below).

## Check against the kit's Liberty

The CTest cases sizing.kit_liberty_tt and sizing.kit_liberty_ss run each deck and hold the kit cells' rise and fall against the kit's own Liberty of that corner (sky130_fd_sc_hd__tt_025C_1v80 and sky130_fd_sc_hd__ss_100C_1v60), read at 80 ps and the deck's load. The kit's tables were made on its extracted layouts, not on these schematics, and lie up to 22 % from the decks, so the check allows 25 %. That still fails a doubled delay and a rise read as a fall.

| cell | corner | rise, deck / Liberty (ps) | fall, deck / Liberty (ps) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt | 120.9 / 105.0 | 68.2 / 73.1 |
| sky130_fd_sc_hd__inv_4 | tt | 120.9 / 124.3 | 68.2 / 70.9 |
| sky130_fd_sc_hd__inv_1 | ss | 156.3 / 144.0 | 91.6 / 118.0 |
| sky130_fd_sc_hd__inv_4 | ss | 156.3 / 180.1 | 91.6 / 114.4 |

# NAND2 sizing

The deck nand2_tt.sp, through nand2.sp, places candidate sizings of udm_nand2_1 side by side in one transient, together with the chosen schematic from cells/nand2/ and the kit cell sky130_fd_sc_hd__nand2_1. Every candidate has two p fingers of 1.00 um in parallel, the most that the row template allows, and two n fingers in series. A gates the n device next to Y and B the one next to VGND, as in the kit cell. Each candidate is simulated twice, once with A switching while B is held high and once with B switching while A is held high. The input ramp, the 10 fF load and the measures of delay and imbalance are those of the inverter decks. nand2_ss.sp runs the same candidates at ss.

## Running

```
OMP_NUM_THREADS=1 ngspice -b benches/sizing/nand2_tt.sp
OMP_NUM_THREADS=1 ngspice -b benches/sizing/nand2_ss.sp
OMP_NUM_THREADS=1 ngspice -b benches/sizing/nand2_extracted_tt.sp
OMP_NUM_THREADS=1 ngspice -b benches/sizing/nand2_extracted_ss.sp
```

A sweep run takes about 70 s, because its 89 points make 178 gates. Each sweep line holds one point and one input, with the sizes read back from the simulated devices. The extracted decks, through nand2_extracted.sp, simulate udm_nand2_1 from build/extracted/udm_nand2_1.spice beside the kit cell from its schematic, so `signoff extract` must first have run on a configuration that lists udm_nand2_1. They take about 12 s.

## Results

At a fixed n width the imbalance of either input moves by about 20 points between tt and ss, because the n devices lose more drive at ss than the hvt p devices. Input B rises later than input A, because Y then also charges the stack node through the A device. The n width is therefore chosen for the least worst figure over both inputs and both corners, which leaves tt falling early and ss falling late.

Equal n fingers of 0.50 um (point s7) give the least worst figure of the equal points, 11.8 % for input B at tt, against 11.5 % for input A at ss. The points beside it, 0.495 um (s6) and 0.505 um (s8), give 12.5 % and 12.6 %. No equal width meets the 10 % target at both corners.

| cell | netlist | corner | input | rise (ps) | fall (ps) | imbalance | mean (ps) |
|---|---|---|---|---|---|---|---|
| udm_nand2_1 | schematic | tt | A | 122.6 | 113.8 | 7.4 % | 118.2 |
| udm_nand2_1 | schematic | tt | B | 128.5 | 114.2 | 11.8 % | 121.4 |
| udm_nand2_1 | schematic | ss | A | 158.6 | 177.9 | 11.5 % | 168.2 |
| udm_nand2_1 | schematic | ss | B | 166.2 | 181.8 | 8.9 % | 174.0 |
| udm_nand2_1 | extracted | tt | A | 129.8 | 121.0 | 7.0 % | 125.4 |
| udm_nand2_1 | extracted | tt | B | 136.3 | 122.1 | 11.1 % | 129.2 |
| udm_nand2_1 | extracted | ss | A | 169.1 | 190.7 | 12.0 % | 179.9 |
| udm_nand2_1 | extracted | ss | B | 177.8 | 196.1 | 9.8 % | 187.0 |
| sky130_fd_sc_hd__nand2_1 | schematic | tt | A | 123.6 | 92.2 | 29.1 % | 107.9 |
| sky130_fd_sc_hd__nand2_1 | schematic | tt | B | 131.6 | 92.6 | 34.8 % | 112.1 |
| sky130_fd_sc_hd__nand2_1 | schematic | ss | A | 160.3 | 137.6 | 15.3 % | 148.9 |
| sky130_fd_sc_hd__nand2_1 | schematic | ss | B | 170.6 | 141.1 | 19.0 % | 155.9 |

Point s17 (2 x 0.65 um) has the kit cell's sizes and gives its figures exactly. On the schematic, udm_nand2_1 is 8 % to 10 % slower than the kit cell at tt, because the kit cell's fast fall comes from n fingers of 0.65 um, which balance does not allow. Extraction adds 7 ps to 8 ps to the mean at tt and 12 ps to 13 ps at ss, and moves the worst figure to input A at ss (12.0 %).

A wider n finger on A than on B brings the two inputs together. The best such point, 0.56 um on A and 0.45 um on B (s39), reaches 10.8 % at worst, one point better than s7. It is not drawn, because the n diffusion then steps between the fingers, and the step must lie at least 0.25 um past the wider gate (poly.7) and 0.075 um from the narrower gate's poly (poly.4). The n row would need 1.155 um of diffusion, and three sites hold 1.11 um inside the 0.135 um margins at the cell edges.

# Centring on the extracted netlists

sweep_extracted.py resizes the devices of one gate in a copy of build/extracted/CELL.spice, scaling their diffusion areas with the width and keeping the wiring capacitance, and runs every variant beside the kit cell at tt and ss in one ngspice process per corner. The measurement point is that of the decks above. Each run's table is kept in records/, with the command that wrote it, and gives for every point the signed imbalance of each input at each corner and the slowest mean delay as a multiple of the kit cell's. `signoff extract` must first have written the cell and the kit cell to build/extracted.

```
python3 benches/sizing/sweep_extracted.py udm_inv_1 --kit sky130_fd_sc_hd__inv_1 --widths 0.52 0.57
```

| record | what varies | best point | worst imbalance | delay, tt / ss |
|---|---|---|---|---|
| udm_inv_1_n_width.txt | n width, 0.52 to 0.60 um | 0.57 um | 5.4 % | 0.831 / 0.829 |
| udm_inv_4_n_width.txt | n width of three fingers, 0.45 to 0.65 um | 0.50 um | 6.9 % | 1.063 / 1.100 |
| udm_nand2_1_equal_n.txt | both n widths, 0.47 to 0.65 um | 0.50 um | 12.0 % | 1.077 / 1.109 |
| udm_nand2_1_unequal_n.txt | n widths of A and B apart | A 0.54, B 0.47 um | 10.9 % | 1.082 / 1.113 |
| udm_nand2_1_narrow_p.txt | p width of A or B under 1.00 um | p of A 0.95 um | 11.1 % | 1.077 / 1.108 |

udm_inv_1 now has an n finger of 0.57 um and udm_inv_4 three of 0.50 um, and both meet the 10 % target at both corners. The udm_inv_4 that meets it is 6 % to 10 % slower than the kit's inv_4, because six sites hold five p fingers, and only n fingers of 0.65 um, at 26 % imbalance, bring it to the kit's mean delay.

udm_nand2_1 keeps its n fingers of 0.50 um. Its input B moves about 21 points between tt and ss at every size tried, so no size centres both corners within 10 %, and the point kept is already centred (11.7 % at tt on input B, 11.7 % at ss on input A, on the balance bench). The unequal point of 10.9 % is not drawn, for the poly rules given above. Narrowing the p device of A moves input A only and leaves input B at 11.1 %. The three records are the attempts that the specification row names as out of reach.
