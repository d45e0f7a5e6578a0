udm_tffpc_1 preset and clear at both levels of CLK, alone and together, and the state held after release
.param ramp = {80p / 0.6}
.param load = 10f

* each figure is an output level, sampled 0.2 ns before the next input moves or the run ends;
* releasing both at once is a race between PRE_B and the inverted CLR_B, so CLR_B goes first
vdd vpwr 0 {vdd}
vss vgnd 0 0
vclk clk 0 pwl(0 0 15n 0 {15n + ramp} {vdd})
vpre pre_b 0 pwl(0 {vdd}
+ 2n {vdd} {2n + ramp} 0 4n 0 {4n + ramp} {vdd}
+ 10n {vdd} {10n + ramp} 0 13n 0 {13n + ramp} {vdd}
+ 17n {vdd} {17n + ramp} 0 19n 0 {19n + ramp} {vdd}
+ 25n {vdd} {25n + ramp} 0 28n 0 {28n + ramp} {vdd})
vclr clr_b 0 pwl(0 0 1n 0 {1n + ramp} {vdd}
+ 6n {vdd} {6n + ramp} 0 8n 0 {8n + ramp} {vdd}
+ 10n {vdd} {10n + ramp} 0 12n 0 {12n + ramp} {vdd}
+ 21n {vdd} {21n + ramp} 0 23n 0 {23n + ramp} {vdd}
+ 25n {vdd} {25n + ramp} 0 27n 0 {27n + ramp} {vdd})
xdut clk pre_b clr_b vgnd vgnd vpwr vpwr q q_n udm_tffpc_1
cload_q q 0 {load}
cload_q_n q_n 0 {load}

.tran 1p 30n

* CLK low
.meas tran q_before_preset_clk_low_v find v(q) at=1.8n
.meas tran q_preset_clk_low_v find v(q) at=3.8n
.meas tran q_n_preset_clk_low_v find v(q_n) at=3.8n
.meas tran q_after_preset_clk_low_v find v(q) at=5.8n
.meas tran q_n_after_preset_clk_low_v find v(q_n) at=5.8n
.meas tran q_clear_clk_low_v find v(q) at=7.8n
.meas tran q_n_clear_clk_low_v find v(q_n) at=7.8n
.meas tran q_after_clear_clk_low_v find v(q) at=9.8n
.meas tran q_n_after_clear_clk_low_v find v(q_n) at=9.8n
.meas tran q_both_clk_low_v find v(q) at=11.8n
.meas tran q_n_both_clk_low_v find v(q_n) at=11.8n
.meas tran q_after_both_clk_low_v find v(q) at=14.8n
.meas tran q_n_after_both_clk_low_v find v(q_n) at=14.8n

* CLK high
.meas tran q_before_preset_clk_high_v find v(q) at=16.8n
.meas tran q_preset_clk_high_v find v(q) at=18.8n
.meas tran q_n_preset_clk_high_v find v(q_n) at=18.8n
.meas tran q_after_preset_clk_high_v find v(q) at=20.8n
.meas tran q_n_after_preset_clk_high_v find v(q_n) at=20.8n
.meas tran q_clear_clk_high_v find v(q) at=22.8n
.meas tran q_n_clear_clk_high_v find v(q_n) at=22.8n
.meas tran q_after_clear_clk_high_v find v(q) at=24.8n
.meas tran q_n_after_clear_clk_high_v find v(q_n) at=24.8n
.meas tran q_both_clk_high_v find v(q) at=26.8n
.meas tran q_n_both_clk_high_v find v(q_n) at=26.8n
.meas tran q_after_both_clk_high_v find v(q) at=29.8n
.meas tran q_n_after_both_clk_high_v find v(q_n) at=29.8n
.end
