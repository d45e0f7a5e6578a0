balance of udm_tffpc_1 at the measurement point, CLK to Q and to Q_N, toggling from a clear
.param ramp = {80p / 0.6}
.param load = 10f

* CLR_B is low from the start, so the operating point is the cleared state (Q low), and rises at 0.2 ns.
* CLK rises at 1.2 ns (Q rises, Q_N falls) and at 3.2 ns (Q falls, Q_N rises); PRE_B stays high.
* Two slower cycles follow, so that the outputs have settled before CLK falls at 9 ns and at 14 ns.
vdd vpwr 0 {vdd}
vss vgnd 0 0
vclk clk 0 pwl(0 0 1.2n 0 {1.2n + ramp} {vdd} 2.2n {vdd} {2.2n + ramp} 0 3.2n 0 {3.2n + ramp} {vdd} 4.2n {vdd} {4.2n + ramp} 0 6n 0 {6n + ramp} {vdd} 9n {vdd} {9n + ramp} 0 11n 0 {11n + ramp} {vdd} 14n {vdd} {14n + ramp} 0)
vclr clr_b 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd})
vpre pre_b 0 {vdd}
xdut clk pre_b clr_b vgnd vgnd vpwr vpwr q q_n udm_tffpc_1
cload_q q 0 {load}
cload_q_n q_n 0 {load}

.tran 0.5p 16n

* every measure starts at 1 ns, after the clear has settled
* output Q
.meas tran t_rise_q trig v(clk) val={vdd / 2} rise=1 td=1n targ v(q) val={vdd / 2} rise=1 td=1n
.meas tran t_fall_q trig v(clk) val={vdd / 2} rise=2 td=1n targ v(q) val={vdd / 2} fall=1 td=1n
.meas tran rise_q_ps param='t_rise_q * 1e12'
.meas tran fall_q_ps param='t_fall_q * 1e12'
.meas tran imbalance_q_pct param='abs(t_rise_q - t_fall_q) / (t_rise_q + t_fall_q) * 200'

* output Q_N
.meas tran t_fall_q_n trig v(clk) val={vdd / 2} rise=1 td=1n targ v(q_n) val={vdd / 2} fall=1 td=1n
.meas tran t_rise_q_n trig v(clk) val={vdd / 2} rise=2 td=1n targ v(q_n) val={vdd / 2} rise=1 td=1n
.meas tran rise_q_n_ps param='t_rise_q_n * 1e12'
.meas tran fall_q_n_ps param='t_fall_q_n * 1e12'
.meas tran imbalance_q_n_pct param='abs(t_rise_q_n - t_fall_q_n) / (t_rise_q_n + t_fall_q_n) * 200'

.meas tran imbalance_pct param='max(imbalance_q_pct, imbalance_q_n_pct)'

* outputs while CLK falls and the master opens, at 9 ns with Q high and at 14 ns with Q low
.meas tran q_high_min min v(q) from=9n to=10.8n
.meas tran q_n_low_max max v(q_n) from=9n to=10.8n
.meas tran q_low_max max v(q) from=14n to=15.8n
.meas tran q_n_high_min min v(q_n) from=14n to=15.8n
.meas tran disturbance_q_pct param='max(vdd - q_high_min, q_low_max) / vdd * 100'
.meas tran disturbance_q_n_pct param='max(q_n_low_max, vdd - q_n_high_min) / vdd * 100'
.meas tran disturbance_pct param='max(disturbance_q_pct, disturbance_q_n_pct)'
.end
