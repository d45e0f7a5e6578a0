* nand2 sizing candidates, the chosen cell and the kit cell, included by nand2_tt.sp and nand2_ss.sp
* supply and input
* a full swing in 133.333 ps is the 80 ps 20-80 % ramp of the measurement point
vpwr vpwr 0 {vdd}
vin in 0 pwl(0 0 100p 0 233.333p {vdd} 1100p {vdd} 1233.333p 0)

* candidate nand2
* A drives the n device next to Y and B the one next to VGND, which meet at the node stack
.subckt sweep_nand2 a b y vpwr wp=1 wa=0.5 wb=0.5
xpa y a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
xpb y b vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
xna y a stack 0 sky130_fd_pr__nfet_01v8 w={wa} l=0.15
xnb stack b 0 0 sky130_fd_pr__nfet_01v8 w={wb} l=0.15
.ends

* every point twice, input A switching with B held high and input B switching with A held high
.subckt point y_a y_b in vpwr wa=0.5 wb=0.5
xa in vpwr y_a vpwr sweep_nand2 wa={wa} wb={wb}
xb vpwr in y_b vpwr sweep_nand2 wa={wa} wb={wb}
ca y_a 0 10f
cb y_b 0 10f
.ends

* equal n fingers
xs1 y_a_s1 y_b_s1 in vpwr point wa=0.42 wb=0.42
xs2 y_a_s2 y_b_s2 in vpwr point wa=0.45 wb=0.45
xs3 y_a_s3 y_b_s3 in vpwr point wa=0.47 wb=0.47
xs4 y_a_s4 y_b_s4 in vpwr point wa=0.48 wb=0.48
xs5 y_a_s5 y_b_s5 in vpwr point wa=0.49 wb=0.49
xs6 y_a_s6 y_b_s6 in vpwr point wa=0.495 wb=0.495
xs7 y_a_s7 y_b_s7 in vpwr point wa=0.50 wb=0.50
xs8 y_a_s8 y_b_s8 in vpwr point wa=0.505 wb=0.505
xs9 y_a_s9 y_b_s9 in vpwr point wa=0.51 wb=0.51
xs10 y_a_s10 y_b_s10 in vpwr point wa=0.52 wb=0.52
xs11 y_a_s11 y_b_s11 in vpwr point wa=0.53 wb=0.53
xs12 y_a_s12 y_b_s12 in vpwr point wa=0.54 wb=0.54
xs13 y_a_s13 y_b_s13 in vpwr point wa=0.56 wb=0.56
xs14 y_a_s14 y_b_s14 in vpwr point wa=0.58 wb=0.58
xs15 y_a_s15 y_b_s15 in vpwr point wa=0.60 wb=0.60
xs16 y_a_s16 y_b_s16 in vpwr point wa=0.62 wb=0.62
xs17 y_a_s17 y_b_s17 in vpwr point wa=0.65 wb=0.65

* wider n finger on A
xs18 y_a_s18 y_b_s18 in vpwr point wa=0.46 wb=0.42
xs19 y_a_s19 y_b_s19 in vpwr point wa=0.50 wb=0.42
xs20 y_a_s20 y_b_s20 in vpwr point wa=0.50 wb=0.44
xs21 y_a_s21 y_b_s21 in vpwr point wa=0.50 wb=0.46
xs22 y_a_s22 y_b_s22 in vpwr point wa=0.50 wb=0.48
xs23 y_a_s23 y_b_s23 in vpwr point wa=0.52 wb=0.42
xs24 y_a_s24 y_b_s24 in vpwr point wa=0.52 wb=0.44
xs25 y_a_s25 y_b_s25 in vpwr point wa=0.52 wb=0.46
xs26 y_a_s26 y_b_s26 in vpwr point wa=0.52 wb=0.48
xs27 y_a_s27 y_b_s27 in vpwr point wa=0.53 wb=0.45
xs28 y_a_s28 y_b_s28 in vpwr point wa=0.53 wb=0.47
xs29 y_a_s29 y_b_s29 in vpwr point wa=0.54 wb=0.42
xs30 y_a_s30 y_b_s30 in vpwr point wa=0.54 wb=0.44
xs31 y_a_s31 y_b_s31 in vpwr point wa=0.54 wb=0.46
xs32 y_a_s32 y_b_s32 in vpwr point wa=0.54 wb=0.48
xs33 y_a_s33 y_b_s33 in vpwr point wa=0.54 wb=0.50
xs34 y_a_s34 y_b_s34 in vpwr point wa=0.55 wb=0.45
xs35 y_a_s35 y_b_s35 in vpwr point wa=0.55 wb=0.47
xs36 y_a_s36 y_b_s36 in vpwr point wa=0.56 wb=0.42
xs37 y_a_s37 y_b_s37 in vpwr point wa=0.56 wb=0.43
xs38 y_a_s38 y_b_s38 in vpwr point wa=0.56 wb=0.44
xs39 y_a_s39 y_b_s39 in vpwr point wa=0.56 wb=0.45
xs40 y_a_s40 y_b_s40 in vpwr point wa=0.56 wb=0.46
xs41 y_a_s41 y_b_s41 in vpwr point wa=0.56 wb=0.48
xs42 y_a_s42 y_b_s42 in vpwr point wa=0.57 wb=0.43
xs43 y_a_s43 y_b_s43 in vpwr point wa=0.57 wb=0.44
xs44 y_a_s44 y_b_s44 in vpwr point wa=0.57 wb=0.45
xs45 y_a_s45 y_b_s45 in vpwr point wa=0.58 wb=0.42
xs46 y_a_s46 y_b_s46 in vpwr point wa=0.58 wb=0.43
xs47 y_a_s47 y_b_s47 in vpwr point wa=0.58 wb=0.44
xs48 y_a_s48 y_b_s48 in vpwr point wa=0.58 wb=0.45
xs49 y_a_s49 y_b_s49 in vpwr point wa=0.58 wb=0.46
xs50 y_a_s50 y_b_s50 in vpwr point wa=0.58 wb=0.48
xs51 y_a_s51 y_b_s51 in vpwr point wa=0.58 wb=0.50
xs52 y_a_s52 y_b_s52 in vpwr point wa=0.58 wb=0.54
xs53 y_a_s53 y_b_s53 in vpwr point wa=0.59 wb=0.43
xs54 y_a_s54 y_b_s54 in vpwr point wa=0.59 wb=0.44
xs55 y_a_s55 y_b_s55 in vpwr point wa=0.59 wb=0.45
xs56 y_a_s56 y_b_s56 in vpwr point wa=0.60 wb=0.42
xs57 y_a_s57 y_b_s57 in vpwr point wa=0.60 wb=0.43
xs58 y_a_s58 y_b_s58 in vpwr point wa=0.60 wb=0.44
xs59 y_a_s59 y_b_s59 in vpwr point wa=0.60 wb=0.45
xs60 y_a_s60 y_b_s60 in vpwr point wa=0.60 wb=0.46
xs61 y_a_s61 y_b_s61 in vpwr point wa=0.60 wb=0.48
xs62 y_a_s62 y_b_s62 in vpwr point wa=0.61 wb=0.42
xs63 y_a_s63 y_b_s63 in vpwr point wa=0.61 wb=0.43
xs64 y_a_s64 y_b_s64 in vpwr point wa=0.62 wb=0.42
xs65 y_a_s65 y_b_s65 in vpwr point wa=0.62 wb=0.44
xs66 y_a_s66 y_b_s66 in vpwr point wa=0.62 wb=0.46
xs67 y_a_s67 y_b_s67 in vpwr point wa=0.62 wb=0.48
xs68 y_a_s68 y_b_s68 in vpwr point wa=0.62 wb=0.50
xs69 y_a_s69 y_b_s69 in vpwr point wa=0.62 wb=0.54
xs70 y_a_s70 y_b_s70 in vpwr point wa=0.62 wb=0.58
xs71 y_a_s71 y_b_s71 in vpwr point wa=0.64 wb=0.42
xs72 y_a_s72 y_b_s72 in vpwr point wa=0.64 wb=0.44
xs73 y_a_s73 y_b_s73 in vpwr point wa=0.64 wb=0.46
xs74 y_a_s74 y_b_s74 in vpwr point wa=0.64 wb=0.48

* wider n finger on B
xs75 y_a_s75 y_b_s75 in vpwr point wa=0.42 wb=0.46
xs76 y_a_s76 y_b_s76 in vpwr point wa=0.42 wb=0.50
xs77 y_a_s77 y_b_s77 in vpwr point wa=0.42 wb=0.54
xs78 y_a_s78 y_b_s78 in vpwr point wa=0.42 wb=0.58
xs79 y_a_s79 y_b_s79 in vpwr point wa=0.42 wb=0.62
xs80 y_a_s80 y_b_s80 in vpwr point wa=0.46 wb=0.50
xs81 y_a_s81 y_b_s81 in vpwr point wa=0.46 wb=0.54
xs82 y_a_s82 y_b_s82 in vpwr point wa=0.46 wb=0.58
xs83 y_a_s83 y_b_s83 in vpwr point wa=0.46 wb=0.62
xs84 y_a_s84 y_b_s84 in vpwr point wa=0.50 wb=0.54
xs85 y_a_s85 y_b_s85 in vpwr point wa=0.50 wb=0.58
xs86 y_a_s86 y_b_s86 in vpwr point wa=0.50 wb=0.62
xs87 y_a_s87 y_b_s87 in vpwr point wa=0.54 wb=0.58
xs88 y_a_s88 y_b_s88 in vpwr point wa=0.54 wb=0.62
xs89 y_a_s89 y_b_s89 in vpwr point wa=0.58 wb=0.62

* chosen cell and kit cell
xa_udm_nand2_1 in vpwr 0 0 vpwr vpwr y_a_udm_nand2_1 udm_nand2_1
xb_udm_nand2_1 vpwr in 0 0 vpwr vpwr y_b_udm_nand2_1 udm_nand2_1
xa_sky130_fd_sc_hd__nand2_1 in vpwr 0 0 vpwr vpwr y_a_sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand2_1
xb_sky130_fd_sc_hd__nand2_1 vpwr in 0 0 vpwr vpwr y_b_sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand2_1
ca_udm_nand2_1 y_a_udm_nand2_1 0 10f
cb_udm_nand2_1 y_b_udm_nand2_1 0 10f
ca_sky130_fd_sc_hd__nand2_1 y_a_sky130_fd_sc_hd__nand2_1 0 10f
cb_sky130_fd_sc_hd__nand2_1 y_b_sky130_fd_sc_hd__nand2_1 0 10f

.control
set points = ( s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 s33 s34 s35 s36 s37 s38 s39 s40 s41 s42 s43 s44 s45 s46 s47 s48 s49 s50 s51 s52 s53 s54 s55 s56 s57 s58 s59 s60 s61 s62 s63 s64 s65 s66 s67 s68 s69 s70 s71 s72 s73 s74 s75 s76 s77 s78 s79 s80 s81 s82 s83 s84 s85 s86 s87 s88 s89 )
set cells = ( udm_nand2_1 sky130_fd_sc_hd__nand2_1 )

tran 1p 2.2n
let half = @vpwr[dc] / 2

* delays, rise being Y rising
foreach out $points $cells
  foreach pin a b
    meas tran tr_{$pin}_{$out} trig v(in) val=$&half fall=1 targ v(y_{$pin}_{$out}) val=$&half rise=1
    meas tran tf_{$pin}_{$out} trig v(in) val=$&half rise=1 targ v(y_{$pin}_{$out}) val=$&half fall=1
  end
end

* sweep table, sizes read back from the simulated devices
echo
foreach out $points
  set prefix = m.x{$out}.xa
  let wp = @{$prefix}.xpa.msky130_fd_pr__pfet_01v8_hvt[w] * 1e6
  let wa = @{$prefix}.xna.msky130_fd_pr__nfet_01v8[w] * 1e6
  let wb = @{$prefix}.xnb.msky130_fd_pr__nfet_01v8[w] * 1e6
  foreach pin a b
    let rise = floor(tr_{$pin}_{$out} * 1e13 + 0.5) / 10
    let fall = floor(tf_{$pin}_{$out} * 1e13 + 0.5) / 10
    let mean = floor((tr_{$pin}_{$out} + tf_{$pin}_{$out}) * 5e12 + 0.5) / 10
    let imbalance = floor(abs(tr_{$pin}_{$out} - tf_{$pin}_{$out}) / (tr_{$pin}_{$out} + tf_{$pin}_{$out}) * 2000 + 0.5) / 10
    echo $out p 2 x $&wp n $&wa + $&wb input $pin rise $&rise ps fall $&fall ps imbalance $&imbalance % mean $&mean ps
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
