balance of udm_nand2_1 at the measurement point, each input switching with the other high
.param ramp = {80p / 0.6}
.param load = 10f

vdd vpwr 0 {vdd}
vss vgnd 0 0
va a 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 1.2n {vdd} {1.2n + ramp} 0 2.2n 0 {2.2n + ramp} {vdd})
vb b 0 pwl(0 {vdd} 3.2n {vdd} {3.2n + ramp} 0 4.2n 0 {4.2n + ramp} {vdd})
xdut a b vgnd vgnd vpwr vpwr y udm_nand2_1
cload y 0 {load}

.tran 0.5p 5.4n

* input a
.meas tran t_fall_a trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1
.meas tran t_rise_a trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1
.meas tran rise_a_ps param='t_rise_a * 1e12'
.meas tran fall_a_ps param='t_fall_a * 1e12'
.meas tran imbalance_a_pct param='abs(t_rise_a - t_fall_a) / (t_rise_a + t_fall_a) * 200'

* input b
.meas tran t_rise_b trig v(b) val={vdd / 2} fall=1 td=3n targ v(y) val={vdd / 2} rise=1 td=3n
.meas tran t_fall_b trig v(b) val={vdd / 2} rise=1 td=3n targ v(y) val={vdd / 2} fall=1 td=3n
.meas tran rise_b_ps param='t_rise_b * 1e12'
.meas tran fall_b_ps param='t_fall_b * 1e12'
.meas tran imbalance_b_pct param='abs(t_rise_b - t_fall_b) / (t_rise_b + t_fall_b) * 200'

.meas tran imbalance_pct param='max(imbalance_a_pct, imbalance_b_pct)'
.end
