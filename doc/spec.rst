Specification
=============

Every udmon cell is sized so that its outputs rise and fall in the same time, and is measured beside the nearest cell of sky130_fd_sc_hd on the same testbench. The limits below hold at both sign-off corners, tt (1.80 V, 25 C) and ss (1.60 V, 100 C), on the netlists that ``signoff extract`` writes from each layout, the kit cells' included. signoff/udmon.limits.toml holds one row for each limit and cell, and ``signoff run`` judges every row through the benches in benches/.

Measurement point
-----------------

Delays are taken from 50 % of the input to 50 % of the output. The input is an ideal straight ramp of 80 ps from 20 % to 80 % of the supply (133.3 ps rail to rail). The output carries 10 fF for each unit of drive, so 10 fF for an x1 cell and 40 fF for an x4 cell. Each input of a multi-input cell is switched in turn while the other inputs hold their non-controlling value, and the worst input sets the figure. Rise and fall name the edge of the output. For the flip-flop udm_tffpc_1 the ramp is on CLK, both Q and Q_N carry the load, and the worse output sets the figure. Its energy per output transition is taken over two CLK cycles, in which each output rises and falls once. While CLK falls the master opens, and neither output may move by more than the disturbance limit, so the master takes its input from an inner copy of Q_N and never from the output pin. Ripple divider stages are measured as a pair of udm_tffpc_1, each stage clocked by the Q_N of the one before and loaded by the CLK pin of the next, and the first stage is clocked at the inverter ring's tt rate at both corners, because the ring is slower at ss.

Imbalance is the difference between the rise and fall delays over their mean:

.. math::

   \mathrm{imbalance} = \frac{|t_\mathrm{rise} - t_\mathrm{fall}|}{(t_\mathrm{rise} + t_\mathrm{fall}) / 2}

Mean delay is :math:`(t_\mathrm{rise} + t_\mathrm{fall}) / 2` on the worst input. Energy per output transition is the energy drawn from the cell's supply over one full output cycle, plus the energy that a driver spends charging the cell's input (the supply times the charge drawn on the rising input edge), halved. It therefore contains the load's share, :math:`C_\mathrm{load} V^2 / 2`, and does not favour a cell with a large input.

The CLK-to-output delay of udm_tffpc_1 must not depend on the clock's history. It is measured on each edge of Q and Q_N after a settled clock, whose low and high phases last 4 ns, and in three short cases: after the shortest legal low phase, with the shortest legal high phase following the edge, and in a clock of both, ten cycles long, whose eighth and ninth rising edges are measured. The shortest legal phases are the CLK min_pulse_width of the corner's Liberty (fall_constraint for the low phase, rise_constraint for the high phase), interpolated linearly at the 80 ps slew as STA reads them. The history figure is the largest move of any edge in a short case, as a share of its settled delay, and a push-out counts as positive. In every case the outputs must change once on each rising edge, or the testbench gives no figure. The toggle limit is the highest CLK frequency at 50 % duty at which Q and Q_N change once on each of 16 rising edges and reach within 10 % of their rails. It is found by twelve bisection steps between the settled clock (0.125 GHz) and 3.75 GHz, where each phase is no longer than the ramp. The CLK capacitance is the charge drawn from the CLK source over a rising edge divided by the supply, the greater of the two states of Q. The toggle limit and the CLK capacitance are compared with sky130_fd_sc_hd__dfbbp_1 with D on Q_N on the same testbench.

Limits
------

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Limit
     - Rows
   * - Rise/fall imbalance, worst input and output, at tt and ss
     - at most 10 %
     - imbalance_CELL, from bench balance_CELL
   * - Area against the nearest kit cell
     - by cell kind, below
     - area_CELL
   * - Mean delay against the kit cell, same bench
     - at most 1.0 times
     - delay_CELL, from bench compare_CELL
   * - Energy per output transition against the kit cell, same bench
     - at most 1.2 times
     - energy_CELL, from bench compare_CELL
   * - Flip-flop output disturbance while CLK falls, outputs settled, at tt and ss
     - at most 5 % of the supply
     - disturbance_udm_tffpc_1, from bench balance_udm_tffpc_1
   * - Flip-flop CLK-to-output delay after the shortest legal CLK phases, against a settled clock, at tt and ss
     - at most 5 % either way
     - history_udm_tffpc_1, from bench history_udm_tffpc_1
   * - Flip-flop toggle limit against the kit cell, same bench
     - at least 1.0 times
     - toggle_udm_tffpc_1, from bench history_udm_tffpc_1
   * - Flip-flop CLK capacitance against the kit cell, same bench
     - at most 2.0 times
     - clk_capacitance_udm_tffpc_1, from bench history_udm_tffpc_1
   * - Frequency of a ripple divider stage over its clock's, clocked at 386 MHz, above the inverter ring's rate at tt, at tt and ss
     - 0.49 to 0.51
     - tff_pair_first_divides and tff_pair_second_divides, from bench tff_pair
   * - Header switch drop at the switched ring's peak current, tt
     - at most 3 % of VDD
     - header_drop
   * - Switched domain wake-up, SLEEP low to VDD_SW at 90 %, ss
     - at most 2 ns
     - header_wake_up
   * - Header switch off-leakage per cell, tt
     - at most 100 pA
     - header_leakage
   * - Every mon_out source with 50 fF on mon_out, ss
     - at least 1 MHz
     - mon_out_min_frequency
   * - Every mon_out source with 50 fF on mon_out, ff (1.95 V, -40 C)
     - at most 50 MHz
     - mon_out_max_frequency_ff
   * - First divider stage of each ring over the ring's frequency, from one high time, tt and ss
     - 0.45 to 0.55
     - monitor_RING_div1, from bench monitor
   * - Second divider stage of each ring over the ring's frequency, from one high time, tt and ss (NAND2 ring tt only)
     - 0.225 to 0.275
     - monitor_RING_div2, from bench monitor
   * - mon_out while rst_b holds the dividers cleared and for 19 ns after, with sel[0] stepped, tt and ss
     - at least 0.9 of VDD
     - mon_out_cleared, from bench monitor

The area is the placement area, cell width times the 2.72 um row height. A cell without a series pull-up may take 1.3 times the kit cell. udm_nor2_1 may take 2.5 times, because each of its two series p devices must be about twice as wide as the pull-up of a balanced inverter. udm_dec2to4_1 is held to 1.3 times the composite of four sky130_fd_sc_hd__and3_1 and two sky130_fd_sc_hd__inv_1, which computes the same function with E active high.

.. list-table::
   :header-rows: 1
   :widths: 22 48 15 15

   * - Cell
     - Nearest kit cell
     - Kit area (um2)
     - Limit (um2)
   * - udm_inv_1
     - sky130_fd_sc_hd__inv_1
     - 3.7536
     - 4.87968
   * - udm_inv_4
     - sky130_fd_sc_hd__inv_4
     - 6.256
     - 8.1328
   * - udm_nand2_1
     - sky130_fd_sc_hd__nand2_1
     - 3.7536
     - 4.87968
   * - udm_tffpc_1
     - sky130_fd_sc_hd__dfbbp_1, D on Q_N
     - 32.5312
     - 42.29056
   * - udm_aobuf_1
     - sky130_fd_sc_hd__lpflow_clkbufkapwr_1
     - 3.7536
     - 4.87968
   * - udm_dec2to4_1
     - four sky130_fd_sc_hd__and3_1 and two sky130_fd_sc_hd__inv_1
     - 32.5312
     - 42.29056
   * - udm_nand3_1
     - sky130_fd_sc_hd__nand3_1
     - 5.0048
     - 6.50624
   * - udm_nand4_1
     - sky130_fd_sc_hd__nand4_1
     - 6.256
     - 8.1328
   * - udm_nor2_1
     - sky130_fd_sc_hd__nor2_1
     - 3.7536
     - 9.384
   * - udm_mux2_1
     - sky130_fd_sc_hd__mux2_1
     - 11.2608
     - 14.63904

udm_header_1 has no kit counterpart and so no area, delay or energy row.

Monitor block
-------------

The monitor rows are measured on the routed block as ``signoff extract`` writes it, with 50 fF on mon_out. A source's frequency is taken between rising edges at 50 % of the supply, once the ring has made a full lap after en rises. Each source is measured on the net of its ring's last stage and again on mon_out while sel selects it, and the two must agree, so that the selection passes the source unchanged. Each simulation window is at most 20 ns long, so at ss a ring's frequency rests on one or two periods.

Misses
------

A row that a cell does not meet stands on signoff/pending with its measured figure. After three recorded sizing attempts that each miss, the row names the records in ``out_of_reach`` and stays listed. signoff's own area figure for a spec row is the bounding box of every layer, which for a row cell includes the n-well and rail overhang shared with neighbours, so the area rows stand on the pending list with a reason that starts with "tool:" and tools/report/area_check.py compares the placement area that signoff's lvs check reports with each limit instead.
