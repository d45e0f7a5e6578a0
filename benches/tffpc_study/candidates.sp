* the benches of tffpc_tt.sp and tffpc_ss.sp, each on its own supply and clock (bench_* in forms.sp)
* nand: the NAND-only form; dfbbp: the kit's sky130_fd_sc_hd__dfbbp_1, D on Q_N;
* chosen: cells/tffpc/udm_tffpc_1.spice itself; previous: the drawn cell before the clock was buffered;
* equal: the buffered master-slave form with every device 0.65 um
* b1 to b6: the buffered form before the second stage y, with 0.42 um keepers and 0.84 um master AOI
* p devices, the slave OAI, the output inverters and the inner inverter sized up in turn
* c1 to c4: the schematic's form, c1 with its sizes, c2 with the clock inverters of b1 to b6, c3 with
* the Q inverter's p device at 0.84 um, c4 with the y inverter at 0.42 um
xnand clk_nand q_nand qn_nand vp_nand bench_nand
xdfbbp clk_dfbbp q_dfbbp qn_dfbbp vp_dfbbp bench_dfbbp
xchosen clk_chosen q_chosen qn_chosen vp_chosen bench_chosen
xprevious clk_previous q_previous qn_previous vp_previous bench_previous
xequal clk_equal q_equal qn_equal vp_equal bench_ms wnc=0.65 wpc=0.65 wnr=0.65 wpr=0.65 wnt=0.65 wpt=0.65
+ wnk=0.65 wpk=0.65 wna=0.65 wpa=0.65 wns=0.65 wps=0.65 wno=0.65 wpo=0.65 wnq=0.65 wpq=0.65 wnn=0.65 wpn=0.65
+ wny=0.65 wpy=0.65 wni=0.65 wpi=0.65
xb1 clk_b1 q_b1 qn_b1 vp_b1 bench_buffered wno=0.65 wpo=0.65 wnq=0.65 wpq=0.65 wnn=0.55 wpn=1 wni=0.55 wpi=1
xb2 clk_b2 q_b2 qn_b2 vp_b2 bench_buffered wno=0.65 wpo=0.84 wnq=0.65 wpq=0.84 wnn=0.55 wpn=1 wni=0.55 wpi=1
xb3 clk_b3 q_b3 qn_b3 vp_b3 bench_buffered wno=0.65 wpo=1 wnq=0.65 wpq=0.84 wnn=0.65 wpn=0.84 wni=0.42 wpi=0.64
xb4 clk_b4 q_b4 qn_b4 vp_b4 bench_buffered wno=0.84 wpo=1 wnq=0.65 wpq=0.84 wnn=0.65 wpn=1 wni=0.42 wpi=0.64
xb5 clk_b5 q_b5 qn_b5 vp_b5 bench_buffered wno=0.84 wpo=1 wnq=0.65 wpq=0.84 wnn=0.65 wpn=1 wni=0.42 wpi=0.64
+ wns=0.84 wps=0.84
xb6 clk_b6 q_b6 qn_b6 vp_b6 bench_buffered wno=0.65 wpo=1 wnq=0.55 wpq=0.84 wnn=0.55 wpn=1 wni=0.42 wpi=0.64
xc1 clk_c1 q_c1 qn_c1 vp_c1 bench_ms
xc2 clk_c2 q_c2 qn_c2 vp_c2 bench_ms wnc=0.42 wpc=0.64
xc3 clk_c3 q_c3 qn_c3 vp_c3 bench_ms wpq=0.84
xc4 clk_c4 q_c4 qn_c4 vp_c4 bench_ms wny=0.42 wpy=0.42

.control
set forms = ( nand dfbbp previous b1 b2 b3 b4 b5 b6 )
set sized = ( chosen equal c1 c2 c3 c4 )
.endc
