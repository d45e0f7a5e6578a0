* start-up cases of the monitor block at ss (1.6 V); the top deck gives the models and the block
vdd vpwr 0 pwl(0 1.6 1n 1.6)
vss vgnd 0 0
ven en 0 pwl(0 0 1n 0)
vsel sel 0 0
* the dividers stay cleared, so only the rings switch
vrst rst_b 0 0
xdut en sel rst_b mon_out vpwr vgnd udm_monitor
cload mon_out 0 50f

.control
set wr_singlescale
set wr_vecnames

* settled with en low, then en rises at 0.2 ns
alter @ven[pwl] = [ 0 0 0.2n 0 0.333n 1.6 ]
tran 5p 12n
wrdata settled.txt v(xdut.inv_ring_30) v(xdut.nand2_ring_30)
destroy all

* the supply ramps in 1 ns with en already high
alter @vdd[pwl] = [ 0 0 1n 1.6 ]
alter @ven[pwl] = [ 0 0 1n 1.6 ]
tran 5p 12n
wrdata ramped.txt v(xdut.inv_ring_30) v(xdut.nand2_ring_30)
destroy all

* en low for 600 ps while the gates' outputs are low
alter @vdd[pwl] = [ 0 1.6 1n 1.6 ]
alter @ven[pwl] = [ 0 0 0.2n 0 0.333n 1.6 0.7n 1.6 0.833n 0 1.3n 0 1.433n 1.6 ]
tran 5p 12n
wrdata pulsed.txt v(xdut.inv_ring_30) v(xdut.nand2_ring_30)
destroy all

* en low for 6.4 ns, one period of the NAND2 ring at ss
alter @ven[pwl] = [ 0 0 0.2n 0 0.333n 1.6 0.7n 1.6 0.833n 0 7.1n 0 7.233n 1.6 ]
tran 5p 18n
wrdata rested.txt v(xdut.inv_ring_30) v(xdut.nand2_ring_30)
quit
.endc
