monitor block: ring frequencies on their own nets and mon_out with sel stepped
.param ramp = {80p / 0.6}
.param load = 50f
.param start = 0.2n
.param switch = 8n

vdd vpwr 0 {vdd}
vss vgnd 0 0
ven en 0 pwl(0 0 {start} 0 {start + ramp} {vdd})
vsel sel 0 pwl(0 0 {switch} 0 {switch + ramp} {vdd})
xdut en sel mon_out vpwr vgnd udm_monitor
cload mon_out 0 {load}

.tran 2p 20n

* each ring on the net of its last stage; the first rising edge already follows a full lap
.meas tran inv_first when v(xdut.inv_ring_30)={vdd / 2} rise=1
.meas tran inv_third when v(xdut.inv_ring_30)={vdd / 2} rise=3
.meas tran nand2_first when v(xdut.nand2_ring_30)={vdd / 2} rise=1
.meas tran nand2_second when v(xdut.nand2_ring_30)={vdd / 2} rise=2
.meas tran inv_ring_mhz param='2e-6 / (inv_third - inv_first)'
.meas tran nand2_ring_mhz param='1e-6 / (nand2_second - nand2_first)'

* mon_out one period before sel rises, and one period from 1 ns after, past the edge that the switch makes
.meas tran out_inv_first when v(mon_out)={vdd / 2} rise=1 td=1n
.meas tran out_inv_second when v(mon_out)={vdd / 2} rise=2 td=1n
.meas tran out_nand2_first when v(mon_out)={vdd / 2} rise=1 td={switch + 1n}
.meas tran out_nand2_second when v(mon_out)={vdd / 2} rise=2 td={switch + 1n}
.meas tran mon_out_inv_mhz param='1e-6 / (out_inv_second - out_inv_first)'
.meas tran mon_out_nand2_mhz param='1e-6 / (out_nand2_second - out_nand2_first)'
.meas tran follow_inv_ratio param='mon_out_inv_mhz / inv_ring_mhz'
.meas tran follow_nand2_ratio param='mon_out_nand2_mhz / nand2_ring_mhz'
.meas tran slowest_source_mhz param='min(mon_out_inv_mhz, mon_out_nand2_mhz)'
.meas tran fastest_source_mhz param='max(mon_out_inv_mhz, mon_out_nand2_mhz)'

* the tie of the NAND2 ring's spare inputs, under the coupling of the 30 switching inputs beside it
.meas tran tie_hi_min_v min v(xdut.tie_hi) from=1n to=20n
.end
