monitor block: ring frequencies, divider stages and mon_out after rst_b
.param ramp = {80p / 0.6}
.param load = 50f
.param start = 0.2n
.param release = 1n
.param switch = 10n

vdd vpwr 0 {vdd}
vss vgnd 0 0
ven en 0 pwl(0 0 {start} 0 {start + ramp} {vdd})
vrst rst_b 0 pwl(0 0 {release} 0 {release + ramp} {vdd})
vsel sel 0 pwl(0 0 {switch} 0 {switch + ramp} {vdd})
xdut en sel rst_b mon_out vpwr vgnd udm_monitor
cload mon_out 0 {load}

.tran 2p 20n

* each ring on the net of its last stage; the first rising edge already follows a full lap
.meas tran inv_first when v(xdut.inv_ring_30)={vdd / 2} rise=1
.meas tran inv_third when v(xdut.inv_ring_30)={vdd / 2} rise=3
.meas tran nand2_first when v(xdut.nand2_ring_30)={vdd / 2} rise=1
.meas tran nand2_second when v(xdut.nand2_ring_30)={vdd / 2} rise=2
.meas tran inv_ring_mhz param='2e-6 / (inv_third - inv_first)'
.meas tran nand2_ring_mhz param='1e-6 / (nand2_second - nand2_first)'

* a divider stage's Q is high for one of its clock's periods, so the first stage's high time is one
* ring period and the second stage's two; the second stage of the NAND2 ring falls after 20 ns at ss
.meas tran inv_div1_up when v(xdut.inv_div1)={vdd / 2} rise=1
.meas tran inv_div1_down when v(xdut.inv_div1)={vdd / 2} fall=1
.meas tran inv_div2_up when v(xdut.inv_div2)={vdd / 2} rise=1
.meas tran inv_div2_down when v(xdut.inv_div2)={vdd / 2} fall=1
.meas tran nand2_div1_up when v(xdut.nand2_div1)={vdd / 2} rise=1
.meas tran nand2_div1_down when v(xdut.nand2_div1)={vdd / 2} fall=1
.meas tran nand2_div2_up when v(xdut.nand2_div2)={vdd / 2} rise=1
.meas tran nand2_div2_down when v(xdut.nand2_div2)={vdd / 2} fall=1
.meas tran inv_div1_ratio param='(inv_third - inv_first) / 4 / (inv_div1_down - inv_div1_up)'
.meas tran inv_div2_ratio param='(inv_third - inv_first) / 4 / (inv_div2_down - inv_div2_up)'
.meas tran nand2_div1_ratio param='(nand2_second - nand2_first) / 2 / (nand2_div1_down - nand2_div1_up)'
.meas tran nand2_div2_ratio param='(nand2_second - nand2_first) / 2 / (nand2_div2_down - nand2_div2_up)'

* every source is its ring divided by 32, and its first edge on mon_out comes 16 ring periods after
* rst_b rises, past the window; until then mon_out holds the level of a cleared divider with either
* address, across the step of sel[0]
.meas tran slowest_source_mhz param='min(inv_ring_mhz, nand2_ring_mhz) / 32'
.meas tran fastest_source_mhz param='max(inv_ring_mhz, nand2_ring_mhz) / 32'
.meas tran mon_out_cleared_min_v min v(mon_out) from=0.1n to=20n
.meas tran mon_out_cleared_share param='mon_out_cleared_min_v / vdd'

* the tie of the NAND2 ring's spare inputs and the presets, under the coupling of the switching nets beside it
.meas tran tie_hi_min_v min v(xdut.tie_hi) from=1n to=20n
.end
