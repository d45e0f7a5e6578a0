udm_tffpc_1 beside sky130_fd_sc_hd__dfbbp_1 with D on Q_N at the measurement point, toggling from a clear
.param ramp = {80p / 0.6}
.param load = 10f

* separate supplies and CLK sources, so that each cell's charges are measured apart
* CLR_B (RESET_B) is low from the start, so the operating point is the cleared state (Q low), and rises at 0.2 ns.
* CLK rises at 1.2 ns (Q rises, Q_N falls) and at 3.2 ns (Q falls, Q_N rises); PRE_B and SET_B stay high.
vdd_own vpwr_own 0 {vdd}
vdd_kit vpwr_kit 0 {vdd}
vss vgnd 0 0
vhi hi 0 {vdd}
vclk_own clk_own 0 pwl(0 0 1.2n 0 {1.2n + ramp} {vdd} 2.2n {vdd} {2.2n + ramp} 0 3.2n 0 {3.2n + ramp} {vdd} 4.2n {vdd} {4.2n + ramp} 0)
vclk_kit clk_kit 0 pwl(0 0 1.2n 0 {1.2n + ramp} {vdd} 2.2n {vdd} {2.2n + ramp} 0 3.2n 0 {3.2n + ramp} {vdd} 4.2n {vdd} {4.2n + ramp} 0)
vclr_own clr_b_own 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd})
vclr_kit clr_b_kit 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd})
xown clk_own hi clr_b_own vgnd vgnd vpwr_own vpwr_own q_own q_n_own udm_tffpc_1
xkit clk_kit q_n_kit clr_b_kit hi vgnd vgnd vpwr_kit vpwr_kit q_kit q_n_kit sky130_fd_sc_hd__dfbbp_1
cload_q_own q_own 0 {load}
cload_q_n_own q_n_own 0 {load}
cload_q_kit q_kit 0 {load}
cload_q_n_kit q_n_kit 0 {load}

.tran 0.5p 5.4n

* every measure of delay starts at 1 ns, after the clear has settled
* output Q
.meas tran t_rise_q_own trig v(clk_own) val={vdd / 2} rise=1 td=1n targ v(q_own) val={vdd / 2} rise=1 td=1n
.meas tran t_fall_q_own trig v(clk_own) val={vdd / 2} rise=2 td=1n targ v(q_own) val={vdd / 2} fall=1 td=1n
.meas tran t_rise_q_kit trig v(clk_kit) val={vdd / 2} rise=1 td=1n targ v(q_kit) val={vdd / 2} rise=1 td=1n
.meas tran t_fall_q_kit trig v(clk_kit) val={vdd / 2} rise=2 td=1n targ v(q_kit) val={vdd / 2} fall=1 td=1n
.meas tran rise_q_ps param='t_rise_q_own * 1e12'
.meas tran fall_q_ps param='t_fall_q_own * 1e12'
.meas tran imbalance_q_pct param='abs(t_rise_q_own - t_fall_q_own) / (t_rise_q_own + t_fall_q_own) * 200'
.meas tran kit_rise_q_ps param='t_rise_q_kit * 1e12'
.meas tran kit_fall_q_ps param='t_fall_q_kit * 1e12'
.meas tran kit_imbalance_q_pct param='abs(t_rise_q_kit - t_fall_q_kit) / (t_rise_q_kit + t_fall_q_kit) * 200'
.meas tran mean_q_ps param='(t_rise_q_own + t_fall_q_own) * 0.5e12'
.meas tran kit_mean_q_ps param='(t_rise_q_kit + t_fall_q_kit) * 0.5e12'

* output Q_N
.meas tran t_fall_q_n_own trig v(clk_own) val={vdd / 2} rise=1 td=1n targ v(q_n_own) val={vdd / 2} fall=1 td=1n
.meas tran t_rise_q_n_own trig v(clk_own) val={vdd / 2} rise=2 td=1n targ v(q_n_own) val={vdd / 2} rise=1 td=1n
.meas tran t_fall_q_n_kit trig v(clk_kit) val={vdd / 2} rise=1 td=1n targ v(q_n_kit) val={vdd / 2} fall=1 td=1n
.meas tran t_rise_q_n_kit trig v(clk_kit) val={vdd / 2} rise=2 td=1n targ v(q_n_kit) val={vdd / 2} rise=1 td=1n
.meas tran rise_q_n_ps param='t_rise_q_n_own * 1e12'
.meas tran fall_q_n_ps param='t_fall_q_n_own * 1e12'
.meas tran imbalance_q_n_pct param='abs(t_rise_q_n_own - t_fall_q_n_own) / (t_rise_q_n_own + t_fall_q_n_own) * 200'
.meas tran kit_rise_q_n_ps param='t_rise_q_n_kit * 1e12'
.meas tran kit_fall_q_n_ps param='t_fall_q_n_kit * 1e12'
.meas tran kit_imbalance_q_n_pct param='abs(t_rise_q_n_kit - t_fall_q_n_kit) / (t_rise_q_n_kit + t_fall_q_n_kit) * 200'
.meas tran mean_q_n_ps param='(t_rise_q_n_own + t_fall_q_n_own) * 0.5e12'
.meas tran kit_mean_q_n_ps param='(t_rise_q_n_kit + t_fall_q_n_kit) * 0.5e12'

.meas tran imbalance_pct param='max(imbalance_q_pct, imbalance_q_n_pct)'
.meas tran kit_imbalance_pct param='max(kit_imbalance_q_pct, kit_imbalance_q_n_pct)'
.meas tran mean_ps param='max(mean_q_ps, mean_q_n_ps)'
.meas tran kit_mean_ps param='max(kit_mean_q_ps, kit_mean_q_n_ps)'
.meas tran delay_ratio param='mean_ps / kit_mean_ps'

* energy per output transition over one output cycle, two CLK cycles from 1.1 ns to 5.1 ns, which hold
* both rising and both falling CLK edges and end in the state they start in; the CLK driver's charge is
* taken on the rising edges only, and the sum is halved
.meas tran q_supply_own integ i(vdd_own) from=1.1n to=5.1n
.meas tran q_supply_kit integ i(vdd_kit) from=1.1n to=5.1n
.meas tran q_clk_1_own integ i(vclk_own) from=1.1n to=2.1n
.meas tran q_clk_2_own integ i(vclk_own) from=3.1n to=4.1n
.meas tran q_clk_1_kit integ i(vclk_kit) from=1.1n to=2.1n
.meas tran q_clk_2_kit integ i(vclk_kit) from=3.1n to=4.1n
.meas tran energy_fj param='-(q_supply_own + q_clk_1_own + q_clk_2_own) * vdd * 0.5e15'
.meas tran kit_energy_fj param='-(q_supply_kit + q_clk_1_kit + q_clk_2_kit) * vdd * 0.5e15'
.meas tran energy_ratio param='energy_fj / kit_energy_fj'
* Q and Q_N toggle in the same cycles, so each output's energy per transition is the cell's
.meas tran energy_q_fj param='energy_fj'
.meas tran energy_q_n_fj param='energy_fj'
.meas tran kit_energy_q_fj param='kit_energy_fj'
.meas tran kit_energy_q_n_fj param='kit_energy_fj'
.end
