udm_inv_1 beside sky130_fd_sc_hd__inv_1 at the measurement point
.param ramp = {80p / 0.6}
.param load = 10f

* separate supplies and input sources, so that each cell's charges are measured apart
vdd_own vpwr_own 0 {vdd}
vdd_kit vpwr_kit 0 {vdd}
vss vgnd 0 0
va_own a_own 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 1.2n {vdd} {1.2n + ramp} 0)
va_kit a_kit 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 1.2n {vdd} {1.2n + ramp} 0)
xown a_own vgnd vgnd vpwr_own vpwr_own y_own udm_inv_1
xkit a_kit vgnd vgnd vpwr_kit vpwr_kit y_kit sky130_fd_sc_hd__inv_1
cload_own y_own 0 {load}
cload_kit y_kit 0 {load}

.tran 0.5p 2.4n

* delays
.meas tran t_fall_own trig v(a_own) val={vdd / 2} rise=1 targ v(y_own) val={vdd / 2} fall=1
.meas tran t_rise_own trig v(a_own) val={vdd / 2} fall=1 targ v(y_own) val={vdd / 2} rise=1
.meas tran t_fall_kit trig v(a_kit) val={vdd / 2} rise=1 targ v(y_kit) val={vdd / 2} fall=1
.meas tran t_rise_kit trig v(a_kit) val={vdd / 2} fall=1 targ v(y_kit) val={vdd / 2} rise=1
.meas tran rise_a_ps param='t_rise_own * 1e12'
.meas tran fall_a_ps param='t_fall_own * 1e12'
.meas tran imbalance_a_pct param='abs(t_rise_own - t_fall_own) / (t_rise_own + t_fall_own) * 200'
.meas tran kit_rise_a_ps param='t_rise_kit * 1e12'
.meas tran kit_fall_a_ps param='t_fall_kit * 1e12'
.meas tran kit_imbalance_a_pct param='abs(t_rise_kit - t_fall_kit) / (t_rise_kit + t_fall_kit) * 200'
.meas tran mean_a_ps param='(t_rise_own + t_fall_own) * 0.5e12'
.meas tran kit_mean_a_ps param='(t_rise_kit + t_fall_kit) * 0.5e12'
.meas tran mean_ps param='mean_a_ps'
.meas tran kit_mean_ps param='kit_mean_a_ps'
.meas tran delay_ratio param='mean_ps / kit_mean_ps'

* energy per output transition: the supply over one cycle, and the charge that a driver puts on the input
.meas tran q_supply_own integ i(vdd_own) from=0.1n to=2.2n
.meas tran q_supply_kit integ i(vdd_kit) from=0.1n to=2.2n
.meas tran q_input_own integ i(va_own) from=0.1n to=1.1n
.meas tran q_input_kit integ i(va_kit) from=0.1n to=1.1n
.meas tran energy_a_fj param='-(q_supply_own + q_input_own) * vdd * 0.5e15'
.meas tran kit_energy_a_fj param='-(q_supply_kit + q_input_kit) * vdd * 0.5e15'
.meas tran energy_fj param='energy_a_fj'
.meas tran kit_energy_fj param='kit_energy_a_fj'
.meas tran energy_ratio param='energy_fj / kit_energy_fj'
.end
