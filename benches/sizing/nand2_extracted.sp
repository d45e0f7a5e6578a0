* udm_nand2_1 as extracted and the kit cell from its schematic, included by nand2_extracted_tt.sp and nand2_extracted_ss.sp
* supply and input
* a full swing in 133.333 ps is the 80 ps 20-80 % ramp of the measurement point
vpwr vpwr 0 {vdd}
vin in 0 pwl(0 0 100p 0 233.333p {vdd} 1100p {vdd} 1233.333p 0)

* input A switching with B held high and input B switching with A held high
xa_udm_nand2_1 in vpwr 0 0 vpwr vpwr y_a_udm_nand2_1 udm_nand2_1
xb_udm_nand2_1 vpwr in 0 0 vpwr vpwr y_b_udm_nand2_1 udm_nand2_1
xa_sky130_fd_sc_hd__nand2_1 in vpwr 0 0 vpwr vpwr y_a_sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand2_1
xb_sky130_fd_sc_hd__nand2_1 vpwr in 0 0 vpwr vpwr y_b_sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand2_1
ca_udm_nand2_1 y_a_udm_nand2_1 0 10f
cb_udm_nand2_1 y_b_udm_nand2_1 0 10f
ca_sky130_fd_sc_hd__nand2_1 y_a_sky130_fd_sc_hd__nand2_1 0 10f
cb_sky130_fd_sc_hd__nand2_1 y_b_sky130_fd_sc_hd__nand2_1 0 10f

.control
set cells = ( udm_nand2_1 sky130_fd_sc_hd__nand2_1 )

tran 1p 2.2n
let half = @vpwr[dc] / 2

* delays, rise being Y rising
foreach out $cells
  foreach pin a b
    meas tran tr_{$pin}_{$out} trig v(in) val=$&half fall=1 targ v(y_{$pin}_{$out}) val=$&half rise=1
    meas tran tf_{$pin}_{$out} trig v(in) val=$&half rise=1 targ v(y_{$pin}_{$out}) val=$&half fall=1
  end
end

* cell table
echo
foreach out $cells
  foreach pin a b
    let rise = floor(tr_{$pin}_{$out} * 1e13 + 0.5) / 10
    let fall = floor(tf_{$pin}_{$out} * 1e13 + 0.5) / 10
    let mean = floor((tr_{$pin}_{$out} + tf_{$pin}_{$out}) * 5e12 + 0.5) / 10
    let imbalance = floor(abs(tr_{$pin}_{$out} - tf_{$pin}_{$out}) / (tr_{$pin}_{$out} + tf_{$pin}_{$out}) * 2000 + 0.5) / 10
    echo $out input $pin rise $&rise ps fall $&fall ps imbalance $&imbalance % mean $&mean ps
  end
end
.endc
