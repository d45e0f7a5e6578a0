Design review
=============

The findings of "Design review of the release-1 plan" are the failing cases found in "udmon architecture" before any cell was drawn, and the table below gives each with its severity, the fix in the design and the test or run that covers it in this project. Findings R15 to R21 came with the flip-flop. Findings R22 to R27 come from a review of the first monitor block that was given only the requirements and the plan and worked each case with ngspice on the block's extraction at tt, ss and ff. R34 was found while the flip-flop's benches were written. Sign-off means ``signoff run signoff/udmon.toml``. Where the test or run needs a part that is not built yet, the part is named by its row in signoff/pending (for example ``plan:check:tap_distance``).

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
     - .ci/run prints each stage's time against its budget, the liberty step refuses more than 2,000 transients per corner (tests/characterise/test_command.py), and each ngspice runs one thread through a .spiceinit with num_threads=1. The flip-flop's two jobs for each corner start before every other job. A clean clone of commit 0049c1e on 2 cores (taskset -c 0,1), with udm_tffpc_1 characterised at 854 transients at tt and 864 at ss and the dividers in the block, took 1,855 s in total, 349 s of it for characterisation, 76 s for the block flow and its extraction, 525 s for the unit tests and 835 s for the sign-off run and reports, of which the faults check took 456 s. That run stopped at the comparison of doc/cells.rst, which was then regenerated. The header's fault is not built yet (``plan:fault:header_gate_contact_removed``).
   * - R9
     - On the extracted block the monitor bench takes about 20 s of wall time per simulated ns. Watching divide-by-64 outputs at every address would take hours and exceed the 30-minute bench limit of signoff.
     - serious
     - The monitor bench watches inner nets in windows of at most 20 ns per corner, and the dividers divide by 32. The full divide chain and every address are simulated at gate level with Liberty delays, and a bench of two flip-flops runs at ring rate.
     - The monitor bench runs one window of 20 ns per corner on the block with its two dividers, and took 197 s at ss and 192 s at tt in ``signoff sim`` on 8 cores, and 250 s and 248 s side by side in the clean-clone run of commit 0049c1e on 2 cores. It judges the first two stages of each divider from one high time each (rows ``monitor_RING_div1`` and ``monitor_RING_div2``). At ss the second stage of the NAND2 ring falls 3.5 ring periods after en, past the window, so that row is judged at tt only. tests/block/test_gate_level.py simulates both dividers, rst_b and both addresses of sel[0] at gate level with SDF from OpenSTA on the tt and ss Liberty and the routed SPEF, and finds every mon_out period exactly 32 periods of the selected ring. The bench tff_pair clocks two udm_tffpc_1 of a ripple divider at 386 MHz for 44 ns, and each stage divides by exactly two at tt and ss, in about 26 s per corner. The other fourteen addresses wait for the selection (``plan:block:selection``).
   * - R10
     - A divide-by-2 source runs at 0.5 to 1.2 GHz, far above the 50 MHz pad limit, and an x1 NAND cannot drive the pad net.
     - serious
     - The divide-by-2 source is dropped. Every mon_out source is driven by udm_inv_4 and must stay under the pad limit at ff with the pad load on mon_out, which the project's own run checks until ff is a sign-off corner.
     - The limit is the row ``mon_out_max_frequency_ff`` of signoff/udmon.limits.toml. Sign-off has no ff corner, so the row stands on signoff/pending, and tools/block/ff_frequency.py judges it in ``make check`` from its own ngspice run of the extracted block at ff, 1.95 V and -40 C. It found 14.78 MHz from the inverter ring and 10.24 MHz from the NAND2 ring, each ring over 32, and tests/block/test_ff_frequency.py requires a source at 51 MHz to fail and one at 49 MHz to pass. udm_inv_4 drives mon_out.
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
     - udm_tffpc_1 is a static master-slave flip-flop with transmission gates, and each output has its own inverter from a slave storage node.
     - The schematic study in benches/tffpc_study keeps the NAND-only form beside the master-slave form at tt and ss. Sign-off's balance_udm_tffpc_1 bench measures both outputs of the extracted cell against the 10 % row imbalance_udm_tffpc_1.
   * - R16
     - Waking the switched domain with en high lets all 31 stages cross their midpoint together, so several edges can start and run for ever at a multiple of the ring frequency.
     - serious
     - A wake interlock in the always-on rows holds the switched ring's enable low until the second div1 edge after sleep falls.
     - Not built yet: the wake bench belongs to the switched domain (``plan:case:switched_ring_wake``, ``plan:block:switched_domain``).
   * - R17
     - With preset and clear in the feedback gates of the latches, each acts only while its latch holds. With CLK low a preset does not set Q, with CLK high a clear does not clear it, and with both low Q follows CLK.
     - serious
     - PRE_B and CLR_B act in the unclocked forward gates of both latches (mf = !(pre | m & CLR_B) in the master and sf = !(PRE_B & (s | clr)) in the slave), so each works at either level of CLK. Preset dominates when both are low, and that state is static.
     - benches/tffpc_async.sp asserts preset, clear and both together with CLK held low and held high, on the extracted cell at tt and ss, and the tffpc_* rows bound every output level during and after each assertion. Sign-off's logic check of udm_tffpc_1 passes against its Verilog model, and the planted fault tffpc_preset_clear_swapped must fail it. In the block, the monitor bench starts with rst_b low and every divider clock resting high, and the row ``mon_out_cleared`` holds at tt and ss. The gate-level run asserts rst_b while the rings run and sees every stage of both dividers cleared with its clock high and with it low, on the Verilog model.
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
     - In the master-slave flip-flop the slave node falls as soon as CLK opens the transmission gate's n device but rises only after the local clock inverter has switched, so with equal stages Q and Q_N are out of balance.
     - minor
     - The output inverters are skewed: the Q inverter has a wide n device and a narrow p device, and the Q_N inverter the reverse.
     - The schematic study in benches/tffpc_study gives both outputs at tt and ss with equal stages and with the chosen sizes, and the balance_udm_tffpc_1 bench measures the extracted cell.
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
     - tools/block/ff_frequency.py on the extracted block at ff: the inverter ring runs at 472.98 MHz and the NAND2 ring at 327.70 MHz, so the sources run at 14.78 and 10.24 MHz. The rings are slower than in the review's run, because the first divider stage's CLK pin loads each ring's last stage.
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
     - The master takes its input from an inner copy of Q_N, a second inverter on sf beside the Q_N inverter, which shares its gate contact. The clock inverter moved into the master's island to make room for it.
     - The row disturbance_udm_tffpc_1 (at most 5 % of the supply) on the balance_udm_tffpc_1 bench, met at 0.13 % at tt and 0.18 % at ss, and the planted fault tffpc_master_from_output, which feeds the master from the Q_N pin again and must fail that row.
