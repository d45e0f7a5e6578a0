Monitor block
=============

udm_monitor is the first version of the process-monitor block. It holds two ring oscillators of 31 stages, one of udm_inv_1 and one of udm_nand2_1, each started by en through a udm_nand2_1, and selects one of them onto mon_out. mon_out is driven by a udm_inv_4 for the 50 fF of the pad net. The rings run undivided, because the udm_tffpc_1 dividers of the plan are not built yet, so mon_out carries hundreds of MHz and the 50 MHz limit at ff is not met (``udmon:spec:mon_out_max_frequency_ff`` on signoff/pending).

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
     - 0 selects the inverter ring, 1 the NAND2 ring
   * - mon_out
     - output
     - the selected ring, inverted, driven by udm_inv_4
   * - VPWR, VGND
     - supply
     - supply and ground, on the met5 straps of the grid

The addresses follow the plan's source table (0 the inverter ring, 1 the NAND2 ring). sel[3:1], rst_b, sleep and skew_in come with the parts that use them.

Operation
---------

en must be low while the supply ramps. A ring whose enable is high during the ramp starts with several edges at once and keeps them: in tests/block/test_start_up.py, with the supply ramped in 1 ns at ss, both rings ran at three times their frequency (780 and 468 MHz) to the end of the run. For the same reason a ring is stopped by holding en low for at least one period of the slowest ring at ss (6.4 ns, the NAND2 ring), so that every stage settles before en rises again. A low pulse of 600 ps on en left both rings at three times their frequency, while a low time of 6.4 ns restarted them with one edge.

After sel[0] changes, mon_out carries the newly selected ring from the second edge of that ring on. The first pulse can be cut short, because the selection switches part-way through a half period of either ring.

Circuit
-------

Each ring is a udm_nand2_1 whose input A is en and whose input B closes the loop, followed by 30 inverting stages. While en is low, the gate's output is high and the ring settles as an open chain with its last stage high. When en rises, one edge starts round the ring. The NAND2 ring's stages take the ring on input A, and input B is tied high, the non-controlling value, by the kit's tie cell sky130_fd_sc_hd__conb_1, because the library has no tie cell of its own.

The selection is a two-input multiplexer of three udm_nand2_1 and a udm_inv_1 for the inverted select. Both sources pass the same three stages to mon_out, the last of them udm_inv_4. Each ring is tapped at its last stage, whose net also feeds the ring's gate.

The netlist block/udm_monitor.v is written by block/netlist.py and committed, and sign-off requires it to equal a fresh one. tools/block/schematic.py writes the block's SPICE schematic from it, with the port order of each cell's own schematic and the kit's SPICE, and sign-off compares the routed layout with that schematic. The planted fault tests/faults/monitor_wrong_ring.patch wires the inverter ring to address 1 in both files, and the faults check of sign-off rebuilds the block from it and requires the row ``mon_out_follows_nand2`` to fail.

Flow
----

OpenROAD-flow-scripts runs the sky130hd platform with the udmon LEF, Liberty (tt) and GDS added. Synthesis is skipped (SYNTH_NETLIST_FILES), every instance and signal net is marked do not touch before the floorplan, and the port buffering, tie repair and timing repair steps are turned off, so the routed netlist is the structural one plus the kit's tapvpwrvgnd_1 (every 14 um) and fill cells. block/pdn.tcl joins VPWR and VPB to VPWR and VGND and VNB to VGND, and draws the met1 rails with met4 and met5 straps. block/check_grid.tcl runs after detailed placement and on the final database, and stops the flow when any supply pin of an instance is on no supply net or when check_power_grid finds a supply shape that is not connected.

.. code-block:: sh

   make block

runs the flow in build/block and leaves udm_monitor.odb, udm_monitor.gds, udm_monitor.spef and the schematic udm_monitor.spice there, with the flow's own log in flow.log.

Results
-------

The figures below are from ``bash .ci/run`` on a clean clone of commit 9dd31b0 with an empty HOME on 2 cores (taskset -c 0,1). The frequencies are those of the sign-off run's monitor bench on the routed block as ``signoff extract`` writes it, and the Liberty figures those of tools/block/ring_frequency.py on the same run's tt and ss Liberty and the flow's SPEF. The Liberty figure is the sum over the stages of the rise and fall delays at each stage's load (the input capacitance of the stages it drives and its routed wire), with each input slew taken from the stage before.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Source
     - tt (MHz)
     - Liberty, tt
     - ss (MHz)
     - Liberty, ss
   * - inverter ring
     - 386.0
     - 415.2
     - 248.7
     - 274.6
   * - NAND2 ring
     - 253.6
     - 282.6
     - 155.7
     - 176.5

The rings run 7 to 12 % slower than the Liberty sum. On mon_out each source's frequency is within 0.2 % of its ring's own. The die is 31.20 um by 31.20 um (973.4 um2) and the core 26.68 um by 24.48 um (653.1 um2), with the cells taking 265 um2, 41 % of the core. In the same run the block flow took 64 s, and the monitor bench 54 s at ss and 52 s at tt, the two corners running side by side.
