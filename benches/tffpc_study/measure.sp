* measures of tffpc_tt.sp and tffpc_ss.sp: the corner deck sets corner and tstep, candidates.sp sets
* forms (benches without sizes to read back) and sized (master-slave benches)
* every line that study.py reads starts with benches, figure, energy, glitch, levels or sizes, then the
* corner and, but for benches, the bench; a failed measure leaves its value out of the line
.control
tran $tstep 6n

foreach c $forms $sized
  let half = @v.x{$c}.xs.vp[dc] / 2
  * cleared at the start, Q rises on the first rising CLK edge (1 ns) and falls on the second (3 ns)
  meas tran qr_{$c} trig v(clk_{$c}) val=$&half rise=1 targ v(q_{$c}) val=$&half rise=1 td=1n
  meas tran qf_{$c} trig v(clk_{$c}) val=$&half rise=2 targ v(q_{$c}) val=$&half fall=1 td=3n
  meas tran nr_{$c} trig v(clk_{$c}) val=$&half rise=2 targ v(qn_{$c}) val=$&half rise=1 td=3n
  meas tran nf_{$c} trig v(clk_{$c}) val=$&half rise=1 targ v(qn_{$c}) val=$&half fall=1 td=1n
  * energy from the bench's supply and clock over one full cycle of Q, from before the first edge to
  * before the third
  let p_{$c} = -(v(vp_{$c}) * v.x{$c}.xs.vp#branch + v(clk_{$c}) * v.x{$c}.xs.vclk#branch)
  meas tran e_{$c} integ p_{$c} from=0.9n to=4.9n
  * disturbance of the outputs while CLK falls and stays low, Q high from 2 ns and low from 4 ns
  meas tran gq1_{$c} min v(q_{$c}) from=2n to=2.95n
  meas tran gq2_{$c} max v(q_{$c}) from=4n to=4.95n
  meas tran gn1_{$c} max v(qn_{$c}) from=2n to=2.95n
  meas tran gn2_{$c} min v(qn_{$c}) from=4n to=4.95n
  * levels 50 ps before each CLK edge and at the end
  let at = 1
  foreach t 0.95n 1.95n 2.95n 3.95n 4.95n 5.95n
    meas tran lq{$&at}_{$c} find v(q_{$c}) at=$t
    meas tran ln{$&at}_{$c} find v(qn_{$c}) at=$t
    let at = at + 1
  end
end

echo
echo benches $corner $forms $sized
foreach c $forms $sized
  let half = @v.x{$c}.xs.vp[dc] / 2
  unlet rise fall imbalance mean
  let rise = floor(qr_{$c} * 1e14 + 0.5) / 100
  let fall = floor(qf_{$c} * 1e14 + 0.5) / 100
  let imbalance = floor(abs(qr_{$c} - qf_{$c}) / (qr_{$c} + qf_{$c}) * 20000 + 0.5) / 100
  let mean = floor((qr_{$c} + qf_{$c}) * 5e13 + 0.5) / 100
  echo figure $corner $c Q rise $&rise ps fall $&fall ps imbalance $&imbalance % mean $&mean ps
  unlet rise fall imbalance mean
  let rise = floor(nr_{$c} * 1e14 + 0.5) / 100
  let fall = floor(nf_{$c} * 1e14 + 0.5) / 100
  let imbalance = floor(abs(nr_{$c} - nf_{$c}) / (nr_{$c} + nf_{$c}) * 20000 + 0.5) / 100
  let mean = floor((nr_{$c} + nf_{$c}) * 5e13 + 0.5) / 100
  echo figure $corner $c Q_N rise $&rise ps fall $&fall ps imbalance $&imbalance % mean $&mean ps
  unlet energy
  let energy = floor(e_{$c} * 1e16 + 0.5) / 10
  echo energy $corner $c $&energy fJ
  * the largest of the four, in % of the supply; the greater of a and b is (a + b + abs(a - b)) / 2
  unlet g1 g2 g3 g4 ga gb glitch
  let g1 = 2 * half - gq1_{$c}
  let g2 = gq2_{$c}
  let g3 = gn1_{$c}
  let g4 = 2 * half - gn2_{$c}
  let ga = (g1 + g2 + abs(g1 - g2)) / 2
  let gb = (g3 + g4 + abs(g3 - g4)) / 2
  let glitch = floor((ga + gb + abs(ga - gb)) / half * 2500 + 0.5) / 100
  echo glitch $corner $c $&glitch %
  unlet l1 l2 l3 l4 l5 l6 m1 m2 m3 m4 m5 m6
  let l1 = lq1_{$c} gt half
  let l2 = lq2_{$c} gt half
  let l3 = lq3_{$c} gt half
  let l4 = lq4_{$c} gt half
  let l5 = lq5_{$c} gt half
  let l6 = lq6_{$c} gt half
  let m1 = ln1_{$c} gt half
  let m2 = ln2_{$c} gt half
  let m3 = ln3_{$c} gt half
  let m4 = ln4_{$c} gt half
  let m5 = ln5_{$c} gt half
  let m6 = ln6_{$c} gt half
  echo levels $corner $c Q $&l1 $&l2 $&l3 $&l4 $&l5 $&l6 Q_N $&m1 $&m2 $&m3 $&m4 $&m5 $&m6
end

* sizes read back from the simulated devices, n and p width of each group in um, from one device of each
* group; the device names are the schematic's, which tffpc_ms keeps
echo
foreach c $sized
  set d = m.x{$c}.xcell
  set n = msky130_fd_pr__nfet_01v8
  set p = msky130_fd_pr__pfet_01v8_hvt
  unlet w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22
  let w1 = @{$d}.xmn0.{$n}[w] * 1e6
  let w2 = @{$d}.xmp0.{$p}[w] * 1e6
  let w3 = @{$d}.xmn1.{$n}[w] * 1e6
  let w4 = @{$d}.xmp1.{$p}[w] * 1e6
  let w5 = @{$d}.xmn3.{$n}[w] * 1e6
  let w6 = @{$d}.xmp3.{$p}[w] * 1e6
  let w7 = @{$d}.xmn7.{$n}[w] * 1e6
  let w8 = @{$d}.xmp8.{$p}[w] * 1e6
  let w9 = @{$d}.xmn4.{$n}[w] * 1e6
  let w10 = @{$d}.xmp4.{$p}[w] * 1e6
  let w11 = @{$d}.xmn9.{$n}[w] * 1e6
  let w12 = @{$d}.xmp10.{$p}[w] * 1e6
  let w13 = @{$d}.xmn10.{$n}[w] * 1e6
  let w14 = @{$d}.xmp11.{$p}[w] * 1e6
  let w15 = @{$d}.xmn16.{$n}[w] * 1e6
  let w16 = @{$d}.xmp16.{$p}[w] * 1e6
  let w17 = @{$d}.xmn20.{$n}[w] * 1e6
  let w18 = @{$d}.xmp20.{$p}[w] * 1e6
  let w19 = @{$d}.xmn17.{$n}[w] * 1e6
  let w20 = @{$d}.xmp17.{$p}[w] * 1e6
  let w21 = @{$d}.xmn18.{$n}[w] * 1e6
  let w22 = @{$d}.xmp18.{$p}[w] * 1e6
  echo sizes $corner $c clock $&w1 $&w2 preclr $&w3 $&w4 master $&w5 $&w6 keeper $&w7 $&w8 aoi $&w9 $&w10 slave $&w11 $&w12 oai $&w13 $&w14 q $&w15 $&w16 y $&w17 $&w18 qn $&w19 $&w20 inner $&w21 $&w22
end
.endc
