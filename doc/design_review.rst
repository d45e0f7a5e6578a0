Design review
=============

The findings of "Design review of the release-1 plan" are the failing cases found in "udmon architecture" before any cell was drawn, and the table below gives each with its severity, the fix in the design and the test or run that covers it in this project. Findings R15 to R21 came with the flip-flop. Findings R22 to R27 come from a review of the first monitor block that was given only the requirements and the plan and worked each case with ngspice on the block's extraction at tt, ss and ff. R34 was found while the flip-flop's benches were written. R41 to R46 came with the repair of the flip-flop, whose clock is now buffered and whose Q_N comes through a second stage on the slave node. R47 to R49 come from a review of the repaired flip-flop that was given only the requirements and the plan and worked its cases with ngspice on the schematic at ss and ff (the clock race also at sf and fs, 1.95 V and -40 C), beside dfbbp_1. It ran no case at tt and none on the extracted cell. It found the cell toggling once per edge for CLK slews up to 1.5 ns, preset and clear static at either CLK level, and Q_N moving less than 0.05 % of the supply while CLK falls. Sign-off means ``signoff run signoff/udmon.toml``. Where the test or run needs a part that is not built yet, the part is named by its row in signoff/pending (for example ``plan:check:tap_distance``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
   * - R1
     - OpenROAD's power-switch insertion drops a switch cell that is one row high (PDN-0223). A region of two rows then has no header, and VDD_SW is left without a source.
     - serious
     - The headers are instances of the structural netlist, placed in KAPWR columns by the floorplan Tcl. The flow stops when a row of the region lacks its headers.
     - Not built yet. The header count per region row belongs to the switched domain's floorplan and flow step (``plan:block:switched_domain``). The routed check of sign-off passes on the first block, udm_monitor, which has no region.
   * - R2
     - Headers added by the power grid are absent from the schematic written from the structural netlist, so LVS of the block fails on every run.
     - serious
     - As for R1, the headers and the VDD_SW net are part of the structural netlist.
     - LVS of the block cell udm_monitor in sign-off, whose schematic tools/block/schematic.py writes from block/udm_monitor.v, passes on the block with its two dividers (623 devices and 6 ports). The headers and VDD_SW are not in the netlist yet (``plan:block:switched_domain``).
   * - R3
     - No wire reaches the met2 KAPWR pin of udm_aobuf_1, because the router leaves supply nets alone and the grid reaches only rails, straps and switch pins. The buffers that carry SLEEP have no supply.
     - serious
     - KAPWR is a met2 bar across the full cell height, and the grid draws a met2 stripe of the true supply over each KAPWR column and joins it to met4. The flow stops on any unconnected supply pin (check_power_grid).
     - block/check_grid.tcl runs after detailed placement and on the final database of the block flow. It stops the flow when a supply pin of any instance is on no supply net, which check_power_grid alone does not see, and when check_power_grid fails. tests/block/test_check_grid.py disconnects each supply pin of one instance, moves one onto a signal net and removes the met4 straps of VGND, and each must stop the flow. udm_aobuf_1, the KAPWR columns and the monitor bench with sleep high are not built yet (``plan:cell:udm_aobuf_1``, ``plan:block:switched_domain``).
   * - R4
     - A region that cuts the rows with a gap leaves its VGND as an island, and a gap narrower than 1.65 um breaks nwell.2a.
     - serious
     - The floorplan keeps at least 4 sites between the region and the always-on rows, and the power grid joins the VGND of the region to that of the core.
     - check_power_grid on VGND runs in the flow, and the routed DRC and LVS pass on the first block. The region and its gap are not built yet (``plan:block:switched_domain``).
   * - R5
     - Implants drawn around each device leave gaps under 0.38 um beside a kit cell (psdm.1, hvtp.2, npc.2), so abutment fails.
     - serious
     - nsdm, psdm, hvtp and npc are drawn as strips across the full cell width at the kit's heights.
     - The abutment check of sign-off places every pair of row cells and three kit cells side by side in every flip, and passes for udm_inv_1, udm_inv_4 and udm_nand2_1. Each later cell enters the same check when it is added to the library.
   * - R6
     - A NOR2 ring with its spare inputs tied high is stuck at 0, and a mux ring whose select picks the wrong data input never starts.
     - serious
     - Spare inputs are tied to their non-controlling value (high for a NAND, low for a NOR), and the select of the mux ring holds the data input that the ring uses.
     - The monitor bench prints the frequency of the inverter ring and of the NAND2 ring, whose spare inputs are tied high, at tt and ss on the extracted block. It was not run on the schematic first. The NOR2 and mux rings, which carry this case, are not built yet (``plan:ring:nor2``, ``plan:ring:mux``).
   * - R7
     - The stock tap step places tapvpwrvgnd_1 in switched rows, which shorts VDD_SW to the n-well at the true supply. tapvgnd_1 is not a substrate-only tap, as its n-tap sits on a VPB pin of its own, and headers 27 um apart leave cells beyond the 15 um tap distance.
     - serious
     - The project's tap script places tapvgnd_1 in the region, and the KAPWR columns are at most 26 um apart. The project's own tap-distance check runs on the routed block.
     - Routed LVS (no short from VDD_SW to VPWR) and the tap-distance check with a case at 15.1 um that must fail, both not built yet (``plan:check:tap_distance``, ``plan:block:switched_domain``).
   * - R8
     - CI overruns 60 minutes on 2 cores. The plan's stages summed to 65 minutes before sign-off, the flip-flop needs about 630 transients per corner, and a fault whose build reruns everything adds two hours.
     - serious
     - Stage budgets that sum to 50 minutes, at most 2,000 transients per corner, flip-flop jobs first and one thread for each ngspice. The build of each fault regenerates only the patched cell.
     - .ci/run prints each stage's time against its budget, the liberty step refuses more than 2,000 transients per corner (tests/characterise/test_command.py), and each ngspice runs one thread through a .spiceinit with num_threads=1. The flip-flop's two jobs for each corner start before every other job. The library takes 1,121 transients at tt and 1,086 at ss, 925 and 890 of them for the flip-flop, whose recovery and removal are searched after six histories of the pin. A clean clone of commit 98bc99f on 2 cores (taskset -c 0,1) took 3,010 s in total, 10 s over the budget of 50 minutes, with 850 s for characterisation, 148 s for the block stage, 246 s for the ff run, 389 s for the unit tests and 1,311 s for the sign-off run and reports, 291 s over their budget, in which signoff reported the faults check at 726 s. The block, ff and unit-test stages, whose work this commit hardly changes, took 2.2 to 2.9 times as long as in the clean-clone run of commit d7b33ec on 2 cores (51 s, 112 s and 168 s). The header's fault is not built yet (``plan:fault:header_gate_contact_removed``).
   * - R9
     - On the extracted block the monitor bench takes about 20 s of wall time per simulated ns. Watching divide-by-64 outputs at every address would take hours and exceed the 30-minute bench limit of signoff.
     - serious
     - The monitor bench watches inner nets in windows of at most 20 ns per corner, and the dividers divide by 32. The full divide chain and every address are simulated at gate level with Liberty delays, and a bench of two flip-flops runs at ring rate.
     - The monitor bench runs one window of 20 ns per corner on the block with its two dividers. Its ngspice took 296 s at tt and 298 s at ss, side by side, in the clean-clone run of commit 98bc99f on 2 cores. It judges the first two stages of each divider from one high time each (rows ``monitor_RING_div1`` and ``monitor_RING_div2``). At ss the second stage of the NAND2 ring falls 3.5 ring periods after en, past the window, so that row is judged at tt only. tests/block/test_gate_level.py simulates both dividers, rst_b and both addresses of sel[0] at gate level with SDF from OpenSTA on the tt and ss Liberty and the routed SPEF, and finds every mon_out period exactly 32 periods of the selected ring. The bench tff_pair clocks two udm_tffpc_1 of a ripple divider at 386 MHz for 44 ns, and each stage divides by exactly two at tt and ss, in 52 s per corner in the same run. The other fourteen addresses wait for the selection (``plan:block:selection``).
   * - R10
     - A divide-by-2 source runs at 0.5 to 1.2 GHz, far above the 50 MHz pad limit, and an x1 NAND cannot drive the pad net.
     - serious
     - The divide-by-2 source is dropped. Every mon_out source is driven by udm_inv_4 and must stay under the pad limit at ff with the pad load on mon_out, which the project's own run checks until ff is a sign-off corner.
     - The limit is the row ``mon_out_max_frequency_ff`` of signoff/udmon.limits.toml. Sign-off has no ff corner, so the row stands on signoff/pending, and tools/block/ff_frequency.py judges it in ``make check`` from its own ngspice run of the extracted block at ff, 1.95 V and -40 C. In the clean-clone run of commit 98bc99f it found 15.42 MHz from the inverter ring and 10.56 MHz from the NAND2 ring, each ring over 32, and tests/block/test_ff_frequency.py requires a source at 51 MHz to fail and one at 49 MHz to pass. udm_inv_4 drives mon_out.
   * - R11
     - A balanced NOR2 needs about 2.3 times the kit's area and a balanced decoder more than 1.3 times. The imbalance of NAND4 moves by 26 to 30 % between tt and ss, so the target cannot hold at both corners.
     - serious
     - Area limits per cell kind are written as the ``area_CELL`` rows. The imbalance target stands at tt and ss, and a cell that misses it after three attempts is listed as out_of_reach with its measured value.
     - The balance and compare benches of udm_inv_1, udm_inv_4 and udm_nand2_1 run at tt and ss in sign-off. udm_nand2_1 already shows the case: its input B moves about 21 points between the corners, so it stays at 11.7 % and its row names three sizing records as out of reach. Those of udm_nor2_1, udm_nand4_1 and udm_dec2to4_1, which carry this case, do not exist yet because the cells are not drawn (``plan:cell:udm_nor2_1``, ``plan:cell:udm_nand4_1``, ``plan:cell:udm_dec2to4_1``).
   * - R12
     - The first skew readout gave the difference of two cells' skews plus the end offsets (+52 ps at 4 pairs, with the wrong sign), and chains on different select inputs do not cancel.
     - serious
     - Chains of N and 2N pairs of the same structure carry both edges, and the skew per pair is the difference of their rise-fall differences divided by N, with N at least 32. The result is compared with the Liberty value.
     - A chain deck at two lengths, checked against the balance benches of udm_inv_1 and udm_inv_4 and with a case of equal skews that must read 0, is not built yet (``plan:block:skew_chains``).
   * - R13
     - Header limits 40 to 125 times looser than the design would pass a tenfold regression.
     - minor
     - Limits near the design values, written as the rows ``header_drop``, ``header_wake_up`` and ``header_leakage``.
     - The header bench, in which a variant twice as leaky or twice as slow must fail, is not built yet (``plan:bench:header``, ``plan:cell:udm_header_1``).
   * - R14
     - A composite of four nor3_1 and two inv_1 gives the decoder with E active low.
     - minor
     - The composite that udm_dec2to4_1 is measured against is four and3_1 and two inv_1.
     - The function check of the composite in compare_udm_dec2to4_1 is not built yet because the decoder is not drawn (``udmon:spec:*_udm_dec2to4_1``, ``plan:cell:udm_dec2to4_1``).
   * - R15
     - In the edge-triggered flip-flop built from NAND gates alone, the output SR latch makes Q and Q_N each fall one gate after they would rise. The two errors add up to the delays of both output gates whatever the sizes, so sizing only moves the error from one output to the other.
     - serious
     - udm_tffpc_1 is a static master-slave flip-flop with transmission gates and a buffered clock, and each output has its own inverter path from the slave node s.
     - The schematic study in benches/tffpc_study keeps the NAND-only form beside the master-slave form at tt and ss. Sign-off's balance_udm_tffpc_1 bench measures both outputs of the extracted cell against the 10 % row imbalance_udm_tffpc_1.
   * - R16
     - Waking the switched domain with en high lets all 31 stages cross their midpoint together, so several edges can start and run for ever at a multiple of the ring frequency.
     - serious
     - A wake interlock in the always-on rows holds the switched ring's enable low until the second div1 edge after sleep falls.
     - Not built yet: the wake bench belongs to the switched domain (``plan:case:switched_ring_wake``, ``plan:block:switched_domain``).
   * - R17
     - With preset and clear in the feedback gates of the latches, each acts only while its latch holds. With CLK low a preset does not set Q, with CLK high a clear does not clear it, and with both low Q follows CLK.
     - serious
     - PRE_B and CLR_B act in the unclocked forward gates of both latches (mf = !(pre | m & CLR_B) in the master and sf = !(PRE_B & (s | clr)) in the slave), so each works at either level of CLK. With CLK low sf reaches s through the slave keeper, with CLK high mf reaches it through the slave gate, and Q and Q_N follow from s. Preset dominates when both are low, and that state is static.
     - benches/tffpc_async.sp asserts preset, clear and both together with CLK held low and held high, on the extracted cell at tt and ss, and the tffpc_* rows bound every output level during and after each assertion. Sign-off's logic check of udm_tffpc_1 passes against its Verilog model, and the planted fault tffpc_preset_clear_swapped must fail it, which it does in sign-off's faults check with 31 of 31 steps wrong at tt. In the block, the monitor bench starts with rst_b low and every divider clock resting high, and the row ``mon_out_cleared`` holds at tt and ss. The gate-level run asserts rst_b while the rings run and sees every stage of both dividers cleared with its clock high and with it low, on the Verilog model.
   * - R18
     - If a stopped clock of the wake interlock rests low, the second flip-flop toggles one clock-to-Q after the first on the same div1 edge, so ready can rise before VDD_SW is up.
     - serious
     - Stopped interlock clocks rest high (CLK1 = div1 OR Q1, CLK2 = div1 OR Q1_N OR Q2), which relies on the clear of R17 working with CLK high.
     - The clear at CLK high is shown by benches/tffpc_async.sp. The interlock and its wake bench are not built yet (``plan:case:switched_ring_wake``).
   * - R19
     - A pending row keyed to signoff for a part that the configuration does not hold yet has nothing failing under it, which fails the run.
     - minor
     - Such parts stand on signoff/pending under the project's own key, plan:.
     - Every sign-off run: the verdict stays SIGNOFF OPEN with the plan: rows listed.
   * - R20
     - A wake bench of 30 mismatch samples of the whole block costs at least 22 core-minutes and pushes CI past its budget.
     - serious
     - Nominal wake runs at tt and ss over three sleep phases, and 8 mismatch samples of the switched ring and its interlock alone.
     - Not built yet (``plan:case:switched_ring_wake``).
   * - R21
     - In the master-slave flip-flop the slave node moves on one edge as soon as CLK opens one device of the transmission gate, and on the other only after the local clock has passed a further inverter, so with equal stages Q and Q_N are out of balance.
     - minor
     - The slave gate's p device opens on clkn, one inverter after CLK, and its n device on clkp, two inverters after, so s rises early and falls late. The Q inverter on s is skewed towards its n device (n 0.65 um, p 0.64 um). Q_N is an inverter on y, a second stage on s, skewed towards its p device (n 0.42 um, p 1.00 um), and y's p device (0.50 um) sets the balance of Q_N.
     - The schematic study in benches/tffpc_study gives both outputs at tt and ss with equal stages and with the chosen sizes, and benches/sizing/records/udm_tffpc_1_extracted_drawings.txt gives three drawings on their extractions. The balance_udm_tffpc_1 bench measures the extracted cell, with a worst imbalance of 0.5 % at tt and 2.5 % at ss in the sign-off run of make check on the working tree of 2026-12-21.
   * - R22
     - en held high while the supply ramps starts both rings with three edges, which then run for good: at ff the inverter ring ran at 1562 MHz (3.0 times 521 MHz) and the NAND2 ring at 1053 to 1058 MHz. It is the case of R16 in the always-on rings, which R16's interlock does not guard.
     - serious
     - en must be low while the supply ramps, as the port table of doc/monitor.rst states. The monitor bench starts from an operating point with en low.
     - tests/block/test_start_up.py ramps the supply in 1 ns at ss with en high and expects one edge. It is kept as a listed miss (strict xfail), because both rings run at three times their frequency (780 and 468 MHz against 249 and 157 MHz).
   * - R23
     - A low pulse on en shorter than half a ring period, while the gate's output is low, stays in the ring as two more edges. At ff, 300 ps and 600 ps low left the inverter ring at 1597 and 1562 MHz to the end of an 18 ns run, and at ss 600 ps left the NAND2 ring at 3.3 times its frequency. The enable of the switched ring (en and ready) is exposed in the same way while it is awake.
     - serious
     - en must stay low for at least one period of the slowest ring at ss (6.4 ns, the NAND2 ring) before it rises again, as doc/monitor.rst states. The limit is to be revised as slower rings are added.
     - tests/block/test_start_up.py at ss: a 600 ps low pulse is kept as a listed miss (both rings at three times their frequency), and 6.4 ns low must restart both rings with one edge, which passes. The switched ring's enable is not built yet (``plan:ring:switched_inv``).
   * - R24
     - The block holds the kit's tie cell sky130_fd_sc_hd__conb_1 for the NAND2 ring's spare inputs and the dividers' PRE_B, which departs from a netlist of udmon cells and from fill and tap cells that hold no devices, because conb_1 holds two poly resistors. Electrically it holds: tie_hi stayed within 0.1 mV of VPWR at tt, ss and ff with the 30 inputs beside it switching.
     - minor
     - The block keeps conb_1, and its schematic takes the kit's subcircuit. Tying the spare inputs to en was rejected, because every stage would then switch at once when en rises (reasoned, not simulated).
     - LVS of the block cell in sign-off (623 devices, both resistors among them) and the monitor bench's tie_hi_min_v at tt and ss, 1.7996 V at tt and 1.5995 V at ss with the ten PRE_B pins of the dividers on the tie as well. A udmon tie cell is not in the plan.
   * - R25
     - Without dividers the 50 MHz limit of R10 fails: at ff mon_out carries 520.6 MHz from the inverter ring and 348.6 MHz from the NAND2 ring. Divided by 32 they would be 16.3 and 10.9 MHz.
     - minor
     - Each ring drives a ripple divider of five udm_tffpc_1, and mon_out carries the divided rings.
     - tools/block/ff_frequency.py on the extracted block at ff, in the clean-clone run of commit 98bc99f: the inverter ring runs at 493.53 MHz and the NAND2 ring at 338.03 MHz, so the sources run at 15.42 and 10.56 MHz. The rings are slower than in the review's run, because the first divider stage's CLK pin loads each ring's last stage.
   * - R26
     - A change of sel[0] while the rings run cuts the current pulse on mon_out short. At tt, sel falling gave a low pulse of 233 ps that reached only 0.236 V, against a half period of 1295 ps. mon_out never stuck.
     - minor
     - mon_out carries the new source from its next edge after sel settles, as doc/monitor.rst states. With the dividers in place a source's half period is 16 ring periods, and the first pulse after the step can still be cut short.
     - The gate-level run steps sel[0] and measures whole mon_out periods of each source after the step. The monitor bench steps sel[0] while both dividers are still cleared and requires mon_out to stay high through the step (row ``mon_out_cleared``).
   * - R27
     - At ss one 20 ns window cannot show two whole periods of both rings on mon_out around a step of sel. With sel high for 9 ns the review saw one NAND2 period (14.36 to 20.78 ns).
     - minor
     - With the dividers no source reaches mon_out within a 20 ns window, so the monitor bench takes each ring's frequency on its own net and the division on the first two stages, and the gate-level run follows every source onto mon_out.
     - The planted fault monitor_wrong_ring wires the inverter ring's divider to address 1. The faults check of sign-off shows it caught by tests/block/test_gate_level.py, which finds a mon_out period of 21.9 NAND2 ring periods at tt and 20.8 at ss with address 1, not 32.
   * - R34
     - With the master's transmission gate fed from the Q_N pin, the master node, which still holds the level from before the last toggle, shares charge with Q_N each time CLK falls. On the extracted cell Q_N moves by 8.6 % of the supply at tt and 9.1 % at ss, against 0.5 % for sky130_fd_sc_hd__dfbbp_1 on the schematic study.
     - minor
     - The master takes its input from an inner copy of Q_N, a second inverter on y beside the Q_N inverter.
     - The row disturbance_udm_tffpc_1 (at most 5 % of the supply) on the balance_udm_tffpc_1 bench, met at 0.12 % at tt and 0.13 % at ss, and the planted fault tffpc_master_from_output, which feeds the master from the Q_N pin again and must fail that row. In sign-off's faults check it fails it with 7.34 % at tt and 6.64 % at ss.
   * - R41
     - On the extraction of the previous udm_tffpc_1 at ss, Q fell in 530 ps and Q_N rose in 823 ps after CLK had been low for 3.2 ns, but in 834 ps and 1127 ps (57 % and 37 % later) after 0.6 ns low, which its Liberty allowed (CLK low min_pulse_width 0.536 ns). Its CLK-to-output tables, measured with the master settled, were optimistic for clocks that the Liberty called legal. The master keeper's p device took its gate from CLK and was still on right after CLK fell, and the master's forward gate rose through two series pfet_01v8_hvt of 0.65 um.
     - serious
     - Every transmission gate and keeper takes its gates from the local clkn and clkp, so the master gate and its keeper switch together. The characteriser finds the CLK high width first, at 2 % push-out, and then the low width in the fastest clock that the high width allows, at 4 %, so each width of the Liberty holds in every clock that it allows.
     - The bench history_udm_tffpc_1 runs at tt and ss on the extracted cell in sign-off, and the row history_udm_tffpc_1 (at most 5 % either way) is met at 2.54 % at tt and 4.12 % at ss, with CLK low widths of 0.567 ns and 0.878 ns at the 80 ps ramp. tests/benches/test_history_second_simulation.py simulates the same edges again with the characteriser after sign-off. After 0.6 ns low, which the new Liberty refuses at ss, Q falls 9.9 % and Q_N rises 8.8 % later than after a settled clock, and after 0.878 ns 1.5 % and 1.3 % (record udm_tffpc_1_issue_points.txt).
   * - R42
     - The previous CLK pin drove the clock inverter and the clocked devices of four gates, 6.2 to 7.5 fF against 2.1 fF for sky130_fd_sc_hd__dfbbp_1, so each first divider stage loaded its ring's last stage like three and a half kit flip-flops. Its toggle limit, 1.15 GHz at tt and 0.72 GHz at ss, was below dfbbp_1's 1.42 and 0.84 GHz.
     - serious
     - CLK drives one inverter (clkn, n 0.65 um, p 0.84 um), and clkp is a second inverter of the same size on clkn.
     - The rows clk_capacitance_udm_tffpc_1 (at most 2 times dfbbp_1's) and toggle_udm_tffpc_1 (at least dfbbp_1's) on history_udm_tffpc_1. They are met at 2.45 fF against 2.06 fF (1.19 times) and 1.60 GHz against 1.43 GHz (1.12 times) at tt, and at 2.40 fF against 2.02 fF and 0.97 GHz against 0.84 GHz (1.15 times) at ss. The monitor's rings are faster with the lighter pin. On the monitor bench the inverter ring runs at 235.9 MHz and the NAND2 ring at 150.7 MHz at ss, against 225.7 and 146.9 MHz with the previous cell, and at 366.2 and 245.2 MHz at tt, against 350.8 and 238.6 MHz.
   * - R43
     - A block of 64 udm_tffpc_1 among about 550 inverters and NAND2 gates failed global routing at 75 % utilisation (GRT-0116, 37 overflows, 21 of them on met2), where the same netlist on dfbbp_1 routed. The cell carried met2 pins and met2 obstructions on six nets, while the kit's flip-flops use li1 and met1 alone.
     - serious
     - The cell is drawn in li1 and met1 alone. CLK, Q and Q_N are li1 pins, and PRE_B and CLR_B, which join on met1 inside the cell, are met1 pins, as SET_B of dfbbp_1 is.
     - The routing case of tests/cases/routing, run by hand and not in CI, places 64 flip-flops among 550 udm_inv_1 and udm_nand2_1 and routes them through the block flow's settings. With the previous cell global routing overflowed at 70 % and 75 % utilisation (1 and 6 overflows, 5 of them on met2) and stopped with GRT-0116. With the final cell both utilisations route with no overflow and no detailed-routing violation, as the same netlist on dfbbp_1 does (R46 gives the run).
   * - R44
     - With Q_N and the master's inner copy taken from the slave's forward gate sf, Q_N was two stages behind s, and the OAI21 with its series devices drove Q_N, the inner copy, the slave keeper and a long wire. On the extraction of that 40-device drawing Q_N came 200 ps after Q at tt and 330 ps after it at ss, 1.17 and 1.14 times dfbbp_1's delay.
     - serious
     - A second stage y on s (n 0.65 um, p 0.50 um) drives only the Q_N inverter and the inner copy, and sf drives only the slave keeper.
     - compare_udm_tffpc_1 in sign-off gives 0.91 times dfbbp_1's delay at tt and 0.89 times at ss (row delay_udm_tffpc_1), and the records udm_tffpc_1_extracted_drawings.txt and udm_tffpc_1_extracted_y.txt give each drawing and width tried.
   * - R45
     - Preset and clear now reach Q_N through s and y, one stage more than before, and clear reaches Q through the slave. In the Verilog model, whose delays come from the tt Liberty at the 80 ps ramp, Q_N rises 0.798 ns after CLR_B falls (0.347 ns before), Q falls 0.742 ns after it (0.634 ns), and Q_N falls 0.515 ns and rises 0.686 ns from PRE_B (0.283 and 0.226 ns).
     - minor
     - None. The monitor's dividers are cleared by rst_b and held, and the wake interlock of R18 waits for div1 edges, so neither depends on the speed of the clear.
     - Sign-off's arcs check compares the PRE_B and CLR_B arcs of the Liberty with ngspice on the extracted cell at tt and ss, all but PRE_B to Q falling and PRE_B to Q_N rising, which no allowed input sequence shows.
   * - R46
     - With the cell in li1 and met1 alone, six met1 tracks cross Q and Q_N, and the only free track beside them, under VPWR, left no room for a via1 landing. In the routing case global routing closed, but detailed routing still had 108 violations at 70 % and 244 at 75 % utilisation when it was stopped after 31 and 26 iterations, every one of them on met1 at a Q or Q_N pin.
     - serious
     - Q and Q_N each carry a met1 landing of via1 size (0.32 by 0.26 um) on the top track as part of the pin, and the clkn track is lowered by 25 nm beneath them, so the router reaches both outputs from met2.
     - The unit test Tffpc.OutputsOfferAVia1Landing requires a met1 pin shape of via1 size on each output, at least 0.14 um from every other met1 shape of the cell, and fails on the layout before the landings. The routing case, run by hand with run.py on the final cell, routed with no violation at 70 % and 75 % utilisation (1:47 and 2:22 of wall time), and dfbbp_1 likewise.
   * - R47
     - The edge on which Q falls carries the whole history effect. At ss on the schematic a CLK high phase of 225 ps or less loses that edge, because the slave gate has not pulled s past the slave OAI's threshold when the keeper closes again, and the 5 % limit holds only from a high phase of about 316 ps. dfbbp_1 needs about 0.22 ns by the same rule, so the cell's shortest high phase is about 1.45 times the kit's.
     - minor
     - None in this release. The Liberty's CLK high min_pulse_width, found at 2 %, keeps every legal clock within the limit. Widening the slave gate to 0.84 um lowered the 5 % point to about 290 ps at ss in the review's run, which was not run at tt or on the extracted cell.
     - The row history_udm_tffpc_1 at tt and ss, with the high width of the Liberty, and record udm_tffpc_1_second_stage_history.txt for the schematic against dfbbp_1.
   * - R48
     - CLR_B released up to 100 ps after a rising CLK edge at ss still lets that edge toggle Q, because CLR_B enters the master AOI directly while the master keeper has not yet written m. The clear therefore has a positive removal time.
     - none found
     - None. The characteriser searches the removal time on both sides of the edge.
     - The ss Liberty gives CLR_B a removal_rising time of 0.18 to 0.27 ns at CLK and CLR_B slews of 0.01 and 0.12 ns, above the review's 100 to 125 ps, and sign-off's arcs check passes the removal at tt and ss.
   * - R49
     - The outputs are balanced at the measurement point only. With 100 fF on Q at ss on the schematic, Q rises in 1954 ps and falls in 893 ps, because the Q inverter's p device (0.64 um) is kept narrow to balance the slave's late fall at 10 fF. A load on either output leaves the other output and the master unchanged.
     - minor
     - None. The Liberty's delay tables carry the skew at every load, and the specification judges balance at 10 fF.
     - Sign-off's liberty check and the delay and slew items of its arcs check pass at tt and ss. No bench of the project judges the balance away from 10 fF.
   * - R50
     - After a legal PRE_B or CLR_B pulse the master was unsettled, so the Liberty's recovery was optimistic.
     - serious
     - Recovery and removal take the worst of six pin histories; mf's m device stands at VPWR.
     - Rows release_*_udm_tffpc_1, tt and ss.
