balance of udm_inv_1 at the measurement point
.param ramp = {80p / 0.6}
.param load = 10f

vdd vpwr 0 {vdd}
vss vgnd 0 0
va a 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 1.2n {vdd} {1.2n + ramp} 0)
xdut a vgnd vgnd vpwr vpwr y udm_inv_1
cload y 0 {load}

.tran 0.5p 2.4n

.meas tran t_fall trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1
.meas tran t_rise trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1
.meas tran rise_a_ps param='t_rise * 1e12'
.meas tran fall_a_ps param='t_fall * 1e12'
.meas tran imbalance_a_pct param='abs(t_rise - t_fall) / (t_rise + t_fall) * 200'
.meas tran imbalance_pct param='imbalance_a_pct'
.end
