* the benches of tffpc_tt.sp and tffpc_ss.sp, each on its own supply and clock (bench_* in forms.sp)
* nand: the NAND-only form; dfbbp: the kit's sky130_fd_sc_hd__dfbbp_1, D on Q_N;
* chosen: cells/tffpc/udm_tffpc_1.spice itself; equal: the master-slave form with every device 0.65 um
* s1 to s9: the chosen sizes (s5) and their neighbours, the Q inverter n at 0.48, 0.485 and 0.49 um
* and the slave OAI p at 0.59, 0.60 and 0.61 um; how the other widths were reached is in
* benches/sizing/records/udm_tffpc_1_*.txt
xnand clk_nand q_nand qn_nand vp_nand bench_nand
xdfbbp clk_dfbbp q_dfbbp qn_dfbbp vp_dfbbp bench_dfbbp
xchosen clk_chosen q_chosen qn_chosen vp_chosen bench_chosen
xequal clk_equal q_equal qn_equal vp_equal bench_ms wnc=0.65 wpc=0.65 wnr=0.65 wpr=0.65 wnm=0.65 wpm=0.65 wna=0.65 wpa=0.65
+ wns=0.65 wps=0.65 wno=0.65 wpo=0.65 wnq=0.65 wpq=0.65 wnn=0.65 wpn=0.65
xs1 clk_s1 q_s1 qn_s1 vp_s1 bench_ms wnc=0.65 wpc=0.42 wnr=0.42 wpr=0.42 wnm=0.42 wpm=0.42 wna=0.55 wpa=0.65
+ wns=0.42 wps=0.42 wno=0.55 wpo=0.59 wnq=0.48 wpq=0.5 wnn=0.42 wpn=1
xs2 clk_s2 q_s2 qn_s2 vp_s2 bench_ms wnc=0.65 wpc=0.42 wnr=0.42 wpr=0.42 wnm=0.42 wpm=0.42 wna=0.55 wpa=0.65
+ wns=0.42 wps=0.42 wno=0.55 wpo=0.6 wnq=0.48 wpq=0.5 wnn=0.42 wpn=1
xs3 clk_s3 q_s3 qn_s3 vp_s3 bench_ms wnc=0.65 wpc=0.42 wnr=0.42 wpr=0.42 wnm=0.42 wpm=0.42 wna=0.55 wpa=0.65
+ wns=0.42 wps=0.42 wno=0.55 wpo=0.61 wnq=0.48 wpq=0.5 wnn=0.42 wpn=1
xs4 clk_s4 q_s4 qn_s4 vp_s4 bench_ms wnc=0.65 wpc=0.42 wnr=0.42 wpr=0.42 wnm=0.42 wpm=0.42 wna=0.55 wpa=0.65
+ wns=0.42 wps=0.42 wno=0.55 wpo=0.59 wnq=0.485 wpq=0.5 wnn=0.42 wpn=1
xs5 clk_s5 q_s5 qn_s5 vp_s5 bench_ms wnc=0.65 wpc=0.42 wnr=0.42 wpr=0.42 wnm=0.42 wpm=0.42 wna=0.55 wpa=0.65
+ wns=0.42 wps=0.42 wno=0.55 wpo=0.6 wnq=0.485 wpq=0.5 wnn=0.42 wpn=1
xs6 clk_s6 q_s6 qn_s6 vp_s6 bench_ms wnc=0.65 wpc=0.42 wnr=0.42 wpr=0.42 wnm=0.42 wpm=0.42 wna=0.55 wpa=0.65
+ wns=0.42 wps=0.42 wno=0.55 wpo=0.61 wnq=0.485 wpq=0.5 wnn=0.42 wpn=1
xs7 clk_s7 q_s7 qn_s7 vp_s7 bench_ms wnc=0.65 wpc=0.42 wnr=0.42 wpr=0.42 wnm=0.42 wpm=0.42 wna=0.55 wpa=0.65
+ wns=0.42 wps=0.42 wno=0.55 wpo=0.59 wnq=0.49 wpq=0.5 wnn=0.42 wpn=1
xs8 clk_s8 q_s8 qn_s8 vp_s8 bench_ms wnc=0.65 wpc=0.42 wnr=0.42 wpr=0.42 wnm=0.42 wpm=0.42 wna=0.55 wpa=0.65
+ wns=0.42 wps=0.42 wno=0.55 wpo=0.6 wnq=0.49 wpq=0.5 wnn=0.42 wpn=1
xs9 clk_s9 q_s9 qn_s9 vp_s9 bench_ms wnc=0.65 wpc=0.42 wnr=0.42 wpr=0.42 wnm=0.42 wpm=0.42 wna=0.55 wpa=0.65
+ wns=0.42 wps=0.42 wno=0.55 wpo=0.61 wnq=0.49 wpq=0.5 wnn=0.42 wpn=1

.control
set forms = ( nand dfbbp )
set sized = ( chosen equal s1 s2 s3 s4 s5 s6 s7 s8 s9 )
.endc
