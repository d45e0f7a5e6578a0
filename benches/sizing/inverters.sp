* inverter sizing candidates, the chosen cells and the kit cells, included by inv_tt.sp and inv_ss.sp
* supply and input
* a full swing in 133.333 ps is the 80 ps 20-80 % ramp of the measurement point
vpwr vpwr 0 {vdd}
va a 0 pwl(0 0 100p 0 233.333p {vdd} 1100p {vdd} 1233.333p 0)

* candidate inverter
* m stands for fingers of equal W, which matches separate device lines on a schematic
.subckt sweep_inv a y vpwr np=2 wp=1 nn=1 wn=0.42
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 m={np}
xn y a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m={nn}
.ends

* udm_inv_1 candidates
xs1 a y_s1 vpwr sweep_inv np=2 wp=0.74 nn=1 wn=0.42
xs2 a y_s2 vpwr sweep_inv np=2 wp=0.75 nn=1 wn=0.42
xs3 a y_s3 vpwr sweep_inv np=2 wp=0.76 nn=1 wn=0.42
xs4 a y_s4 vpwr sweep_inv np=2 wp=0.77 nn=1 wn=0.42
xs5 a y_s5 vpwr sweep_inv np=2 wp=0.78 nn=1 wn=0.42
xs6 a y_s6 vpwr sweep_inv np=2 wp=0.80 nn=1 wn=0.42
xs7 a y_s7 vpwr sweep_inv np=2 wp=1.00 nn=1 wn=0.50
xs8 a y_s8 vpwr sweep_inv np=2 wp=1.00 nn=1 wn=0.52
xs9 a y_s9 vpwr sweep_inv np=2 wp=1.00 nn=1 wn=0.54
cs1 y_s1 0 10f
cs2 y_s2 0 10f
cs3 y_s3 0 10f
cs4 y_s4 0 10f
cs5 y_s5 0 10f
cs6 y_s6 0 10f
cs7 y_s7 0 10f
cs8 y_s8 0 10f
cs9 y_s9 0 10f

* udm_inv_4 candidates
xs10 a y_s10 vpwr sweep_inv np=5 wp=1.00 nn=4 wn=0.42
xs11 a y_s11 vpwr sweep_inv np=5 wp=1.00 nn=3 wn=0.42
xs12 a y_s12 vpwr sweep_inv np=5 wp=1.00 nn=3 wn=0.44
xs13 a y_s13 vpwr sweep_inv np=5 wp=1.00 nn=3 wn=0.45
xs14 a y_s14 vpwr sweep_inv np=5 wp=1.00 nn=3 wn=0.46
xs15 a y_s15 vpwr sweep_inv np=5 wp=1.00 nn=3 wn=0.48
cs10 y_s10 0 40f
cs11 y_s11 0 40f
cs12 y_s12 0 40f
cs13 y_s13 0 40f
cs14 y_s14 0 40f
cs15 y_s15 0 40f

* chosen cells and kit cells
xudm_inv_1 a 0 0 vpwr vpwr y_udm_inv_1 udm_inv_1
xudm_inv_4 a 0 0 vpwr vpwr y_udm_inv_4 udm_inv_4
xsky130_fd_sc_hd__inv_1 a 0 0 vpwr vpwr y_sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_1
xsky130_fd_sc_hd__inv_4 a 0 0 vpwr vpwr y_sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__inv_4
c_udm_inv_1 y_udm_inv_1 0 10f
c_udm_inv_4 y_udm_inv_4 0 40f
c_sky130_fd_sc_hd__inv_1 y_sky130_fd_sc_hd__inv_1 0 10f
c_sky130_fd_sc_hd__inv_4 y_sky130_fd_sc_hd__inv_4 0 40f

.control
set points = ( s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 )
set cells = ( udm_inv_1 udm_inv_4 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_4 )

tran 1p 2.2n
let half = @vpwr[dc] / 2

* delays, rise being Y rising
foreach out $points $cells
  meas tran tr_{$out} trig v(a) val=$&half fall=1 targ v(y_{$out}) val=$&half rise=1
  meas tran tf_{$out} trig v(a) val=$&half rise=1 targ v(y_{$out}) val=$&half fall=1
end

* sweep table, sizes read back from the simulated devices
echo
foreach out $points
  set pfet = m.x{$out}.xp.msky130_fd_pr__pfet_01v8_hvt
  set nfet = m.x{$out}.xn.msky130_fd_pr__nfet_01v8
  let np = @{$pfet}[m]
  let wp = @{$pfet}[w] * 1e6
  let nn = @{$nfet}[m]
  let wn = @{$nfet}[w] * 1e6
  let load = @c{$out}[capacitance] * 1e15
  let rise = floor(tr_{$out} * 1e13 + 0.5) / 10
  let fall = floor(tf_{$out} * 1e13 + 0.5) / 10
  let mean = floor((tr_{$out} + tf_{$out}) * 5e12 + 0.5) / 10
  let imbalance = floor(abs(tr_{$out} - tf_{$out}) / (tr_{$out} + tf_{$out}) * 2000 + 0.5) / 10
  echo $out p $&np x $&wp n $&nn x $&wn load $&load fF rise $&rise ps fall $&fall ps imbalance $&imbalance % mean $&mean ps
end

* cell table
echo
foreach out $cells
  let load = @c_{$out}[capacitance] * 1e15
  let rise = floor(tr_{$out} * 1e13 + 0.5) / 10
  let fall = floor(tf_{$out} * 1e13 + 0.5) / 10
  let mean = floor((tr_{$out} + tf_{$out}) * 5e12 + 0.5) / 10
  let imbalance = floor(abs(tr_{$out} - tf_{$out}) / (tr_{$out} + tf_{$out}) * 2000 + 0.5) / 10
  echo $out load $&load fF rise $&rise ps fall $&fall ps imbalance $&imbalance % mean $&mean ps
end
.endc
