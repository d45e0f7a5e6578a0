Monitor block
=============

udm_monitor is the first version of the process-monitor block. It holds two ring oscillators of 31 stages, one of udm_inv_1 and one of udm_nand2_1, each started by en through a udm_nand2_1. Each ring clocks a ripple divider of five udm_tffpc_1, and the selection puts one divided ring onto mon_out, so every source runs at its ring's frequency over 32. mon_out is driven by a udm_inv_4 for the 50 fF of the pad net.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - en
     - input
     - 1 lets both rings run, 0 stops them; low while the supply ramps
   * - sel[0]
     - input
     - 0 selects the inverter ring's divider, 1 the NAND2 ring's
   * - rst_b
     - input
     - 0 clears every divider stage, at either level of its clock
   * - mon_out
     - output
     - the selected divider's last stage, inverted, driven by udm_inv_4
   * - VPWR, VGND
     - supply
     - supply and ground, on the met5 straps of the grid

The addresses follow the plan's source table (0 the inverter ring, 1 the NAND2 ring, each divided by 32). sel[3:1], sleep and skew_in come with the parts that use them.

Operation
---------

en must be low while the supply ramps. A ring whose enable is high during the ramp can start with several edges at once and keep them: in tests/block/test_start_up.py, with the supply ramped in 1 ns at ss, the inverter ring ran at three times its frequency to the end of the run. For the same reason a ring is stopped by holding en low for at least one period of the slowest ring at ss (6.4 ns, the NAND2 ring), so that every stage settles before en rises again. A low pulse of 600 ps on en left both rings at three times their frequency, while a low time of 6.4 ns restarted them with one edge.

rst_b low clears every divider stage, so Q of each last stage is low and mon_out is high. After rst_b rises, each divider counts the rising edges of its ring's last stage, and its first edge on mon_out comes 16 ring periods later (about 41 ns at tt for the inverter ring). rst_b must rise at least the recovery time of udm_tffpc_1's CLR_B before a rising ring edge, or that edge may be missed. The tester releases rst_b while en is still low to avoid this.

After sel[0] changes, mon_out carries the newly selected divider from its next edge on. The first pulse can be cut short, because the selection switches part-way through a half period of either source.

Circuit
-------

Each ring is a udm_nand2_1 whose input A is en and whose input B closes the loop, followed by 30 inverting stages. While en is low, the gate's output is high and the ring settles as an open chain with its last stage high. When en rises, one edge starts round the ring. The NAND2 ring's stages take the ring on input A, and input B is tied high, the non-controlling value, by the kit's tie cell sky130_fd_sc_hd__conb_1, because the library has no tie cell of its own.

Each ring is tapped at its last stage, whose net also feeds the ring's gate and clocks the first stage of its divider. Every later stage is clocked by Q_N of the stage before, so it toggles when that stage's Q falls and the chain counts up. PRE_B of every stage is tied high by the tie cell, and CLR_B is rst_b. Q of the fifth stage is the divided source. Only the fifth stage's Q and each stage's Q_N carry a load.

The selection is a two-input multiplexer of three udm_nand2_1 and a udm_inv_1 for the inverted select. Both sources pass the same three stages to mon_out, the last of them udm_inv_4.

The netlist block/udm_monitor.v is written by block/netlist.py and committed, and sign-off requires it to equal a fresh one. tools/block/schematic.py writes the block's SPICE schematic from it, with the port order of each cell's own schematic and the kit's SPICE, and sign-off compares the routed layout with that schematic. The planted fault tests/faults/monitor_wrong_ring.patch wires the inverter ring's divider to address 1 in both files, and the faults check of sign-off requires the gate-level test to fail on it.

Flow
----

OpenROAD-flow-scripts runs the sky130hd platform with the udmon LEF, Liberty (tt) and GDS added. Synthesis is skipped (SYNTH_NETLIST_FILES), every instance and signal net is marked do not touch before the floorplan, and the port buffering, tie repair and timing repair steps are turned off, so the routed netlist is the structural one plus the kit's tapvpwrvgnd_1 (every 14 um) and fill cells. block/pdn.tcl joins VPWR and VPB to VPWR and VGND and VNB to VGND, and draws the met1 rails with met4 and met5 straps. block/check_grid.tcl runs after detailed placement and on the final database, and stops the flow when any supply pin of an instance is on no supply net or when check_power_grid finds a supply shape that is not connected.

.. code-block:: sh

   make block

runs the flow in build/block and leaves udm_monitor.odb, udm_monitor.gds, udm_monitor.spef and the schematic udm_monitor.spice there, with the flow's own log in flow.log.

Results
-------

The figures below are from ``bash .ci/run`` on a clean clone of commit 98bc99f with an empty HOME on 2 cores (taskset -c 0,1). The tt and ss frequencies are those of the sign-off run's monitor bench on the routed block as ``signoff extract`` writes it. The ff frequencies are those of tools/block/ff_frequency.py in the same run. The Liberty figures are those of tools/block/ring_frequency.py on the same run's tt and ss Liberty and the flow's SPEF, the sum over the stages of the rise and fall delays at each stage's load (the input capacitance of the pins it drives and its routed wire), with each input slew taken from the stage before. Each source on mon_out runs at its ring's frequency over 32.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Ring
     - ff (MHz)
     - tt (MHz)
     - Liberty, tt
     - ss (MHz)
     - Liberty, ss
     - Source at ff (MHz)
   * - inverter ring
     - 493.53
     - 366.15
     - 401.49
     - 235.86
     - 265.79
     - 15.42
   * - NAND2 ring
     - 338.03
     - 245.80
     - 273.57
     - 151.12
     - 170.89
     - 10.56

The rings run 9 to 12 % slower than the Liberty sum. After the sign-off run of ``make check``, tests/benches/test_ring_frequency.py reads the monitor bench's ring frequencies at tt and ss from that run's logs and requires each within 20 % of its own Liberty sum and further than 20 % from the other ring's, so that a factor of 2 or the two rings' figures exchanged fail. The first divider stage's CLK pin (2.45 fF at tt in the Liberty) loads each ring's last stage, so the inverter ring runs 5 % slower at tt than on the block without dividers (385.97 MHz). Before the flip-flop's repair the pin took 7.2 fF and the inverter ring ran at 350.82 MHz at tt and 225.75 MHz at ss, and the NAND2 ring at 238.62 and 146.93 MHz. The slowest source at ss is the NAND2 ring's at 4.72 MHz, and the fastest at ff the inverter ring's at 15.42 MHz, against the limits of at least 1 MHz at ss and at most 50 MHz at ff.

At gate level, with SDF that OpenSTA writes from the same Liberty and SPEF, tests/block/test_gate_level.py finds every mon_out period exactly 32 periods of the selected ring at tt and ss. Its rings run at 405.79 and 272.01 MHz at tt and 268.66 and 170.64 MHz at ss, within 1.1 % of the Liberty sum.

The die is 47.82 um by 47.82 um (2,286 um2) and the core 43.24 um by 40.80 um (1,764 um2), with the cells taking 672 um2 and the taps 31 um2, 40 % of the core. In the same run the block stage took 148 s to a routed and extracted block, and the monitor bench's ngspice took 296 s at tt and 298 s at ss, the two corners running side by side.
