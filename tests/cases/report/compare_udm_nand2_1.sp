udm_nand2_1 beside sky130_fd_sc_hd__nand2_1 at the measurement point, each input switching with the other high
.param ramp = {80p / 0.6}
.param load = 10f

* separate supplies and input sources, so that each cell's charges are measured apart
vdd_own vpwr_own 0 {vdd}
vdd_kit vpwr_kit 0 {vdd}
vss vgnd 0 0
va_own a_own 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 1.2n {vdd} {1.2n + ramp} 0 2.2n 0 {2.2n + ramp} {vdd})
va_kit a_kit 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 1.2n {vdd} {1.2n + ramp} 0 2.2n 0 {2.2n + ramp} {vdd})
vb_own b_own 0 pwl(0 {vdd} 3.2n {vdd} {3.2n + ramp} 0 4.2n 0 {4.2n + ramp} {vdd})
vb_kit b_kit 0 pwl(0 {vdd} 3.2n {vdd} {3.2n + ramp} 0 4.2n 0 {4.2n + ramp} {vdd})
xown a_own b_own vgnd vgnd vpwr_own vpwr_own y_own udm_nand2_1
xkit a_kit b_kit vgnd vgnd vpwr_kit vpwr_kit y_kit sky130_fd_sc_hd__nand2_1
cload_own y_own 0 {load}
cload_kit y_kit 0 {load}

.tran 0.5p 5.4n

* delays of input a
.meas tran t_fall_a_own trig v(a_own) val={vdd / 2} rise=1 targ v(y_own) val={vdd / 2} fall=1
.meas tran t_rise_a_own trig v(a_own) val={vdd / 2} fall=1 targ v(y_own) val={vdd / 2} rise=1
.meas tran t_fall_a_kit trig v(a_kit) val={vdd / 2} rise=1 targ v(y_kit) val={vdd / 2} fall=1
.meas tran t_rise_a_kit trig v(a_kit) val={vdd / 2} fall=1 targ v(y_kit) val={vdd / 2} rise=1
.meas tran rise_a_ps param='t_rise_a_own * 1e12'
.meas tran fall_a_ps param='t_fall_a_own * 1e12'
.meas tran imbalance_a_pct param='abs(t_rise_a_own - t_fall_a_own) / (t_rise_a_own + t_fall_a_own) * 200'
.meas tran kit_rise_a_ps param='t_rise_a_kit * 1e12'
.meas tran kit_fall_a_ps param='t_fall_a_kit * 1e12'
.meas tran kit_imbalance_a_pct param='abs(t_rise_a_kit - t_fall_a_kit) / (t_rise_a_kit + t_fall_a_kit) * 200'
.meas tran mean_a_ps param='(t_rise_a_own + t_fall_a_own) * 0.5e12'
.meas tran kit_mean_a_ps param='(t_rise_a_kit + t_fall_a_kit) * 0.5e12'

* delays of input b
.meas tran t_rise_b_own trig v(b_own) val={vdd / 2} fall=1 td=3n targ v(y_own) val={vdd / 2} rise=1 td=3n
.meas tran t_fall_b_own trig v(b_own) val={vdd / 2} rise=1 td=3n targ v(y_own) val={vdd / 2} fall=1 td=3n
.meas tran t_rise_b_kit trig v(b_kit) val={vdd / 2} fall=1 td=3n targ v(y_kit) val={vdd / 2} rise=1 td=3n
.meas tran t_fall_b_kit trig v(b_kit) val={vdd / 2} rise=1 td=3n targ v(y_kit) val={vdd / 2} fall=1 td=3n
.meas tran rise_b_ps param='t_rise_b_own * 1e12'
.meas tran fall_b_ps param='t_fall_b_own * 1e12'
.meas tran imbalance_b_pct param='abs(t_rise_b_own - t_fall_b_own) / (t_rise_b_own + t_fall_b_own) * 200'
.meas tran kit_rise_b_ps param='t_rise_b_kit * 1e12'
.meas tran kit_fall_b_ps param='t_fall_b_kit * 1e12'
.meas tran kit_imbalance_b_pct param='abs(t_rise_b_kit - t_fall_b_kit) / (t_rise_b_kit + t_fall_b_kit) * 200'
.meas tran mean_b_ps param='(t_rise_b_own + t_fall_b_own) * 0.5e12'
.meas tran kit_mean_b_ps param='(t_rise_b_kit + t_fall_b_kit) * 0.5e12'

.meas tran mean_ps param='max(mean_a_ps, mean_b_ps)'
.meas tran kit_mean_ps param='max(kit_mean_a_ps, kit_mean_b_ps)'
.meas tran delay_ratio param='mean_ps / kit_mean_ps'

* energy per output transition: the supply over one cycle, and the charge that a driver puts on the input
.meas tran q_supply_a_own integ i(vdd_own) from=0.1n to=2.1n
.meas tran q_supply_a_kit integ i(vdd_kit) from=0.1n to=2.1n
.meas tran q_input_a_own integ i(va_own) from=0.1n to=1.1n
.meas tran q_input_a_kit integ i(va_kit) from=0.1n to=1.1n
.meas tran q_supply_b_own integ i(vdd_own) from=3.1n to=5.3n
.meas tran q_supply_b_kit integ i(vdd_kit) from=3.1n to=5.3n
.meas tran q_input_b_own integ i(vb_own) from=4.1n to=5.1n
.meas tran q_input_b_kit integ i(vb_kit) from=4.1n to=5.1n
.meas tran energy_a_fj param='-(q_supply_a_own + q_input_a_own) * vdd * 0.5e15'
.meas tran kit_energy_a_fj param='-(q_supply_a_kit + q_input_a_kit) * vdd * 0.5e15'
.meas tran energy_b_fj param='-(q_supply_b_own + q_input_b_own) * vdd * 0.5e15'
.meas tran kit_energy_b_fj param='-(q_supply_b_kit + q_input_b_kit) * vdd * 0.5e15'

.meas tran energy_fj param='max(energy_a_fj, energy_b_fj)'
.meas tran kit_energy_fj param='max(kit_energy_a_fj, kit_energy_b_fj)'
.meas tran energy_ratio param='energy_fj / kit_energy_fj'
.end
