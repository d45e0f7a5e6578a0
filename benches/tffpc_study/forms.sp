* the flip-flop forms and their bench, included by tffpc_tt.sp and tffpc_ss.sp
* every bench has its own supply and its own ideal clock, so that each one's energy can be read apart
* CLK: a full swing in 133.333 ps is the 80 ps 20-80 % ramp; rising edges at 1, 3 and 5 ns
* CLR_B: low until 200 ps, so every form starts cleared; PRE_B stays high

* master-slave form: the devices and nets of cells/tffpc/udm_tffpc_1.spice, which tests/tffpc_study
* holds this copy to, with one n and one p width per group: c clock inverter, r pre and clr inverters,
* m master gate and keeper, a master AOI21, s slave gate and keeper, o slave OAI21, q Q inverter,
* n Q_N inverter and its inner copy; the defaults are the drawn cell's
.subckt tffpc_ms CLK PRE_B CLR_B VGND VNB VPB VPWR Q Q_N
+ wnc=0.65 wpc=0.65 wnr=0.42 wpr=0.42 wnm=0.65 wpm=0.65 wna=0.65 wpa=0.65
+ wns=0.65 wps=0.65 wno=0.65 wpo=0.65 wnq=0.65 wpq=0.42 wnn=0.55 wpn=1
* local inverted clock, preset and clear
XMN0 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w={wnc} l=0.15
XMP0 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpc} l=0.15
XMN1 pre PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w={wnr} l=0.15
XMP1 pre PRE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpr} l=0.15
XMN2 clr CLR_B VGND VNB sky130_fd_pr__nfet_01v8 w={wnr} l=0.15
XMP2 clr CLR_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpr} l=0.15
* master: transmission gate from the inner copy of Q_N, open while CLK is low
XMN3 qn clkn m VNB sky130_fd_pr__nfet_01v8 w={wnm} l=0.15
XMP3 qn CLK m VPB sky130_fd_pr__pfet_01v8_hvt w={wpm} l=0.15
* master forward gate mf = !(pre | CLR_B & m), pre split over the two p branches
XMN4 mf pre VGND VNB sky130_fd_pr__nfet_01v8 w={wna} l=0.15
XMN5 mf CLR_B ma VNB sky130_fd_pr__nfet_01v8 w={wna} l=0.15
XMN6 ma m VGND VNB sky130_fd_pr__nfet_01v8 w={wna} l=0.15
XMP4 mb pre VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15
XMP5 mf m mb VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15
XMP6 mf CLR_B mc2 VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15
XMP7 mc2 pre VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15
* master keeper, on while CLK is high
XMN7 m CLK mc VNB sky130_fd_pr__nfet_01v8 w={wnm} l=0.15
XMN8 mc mf VGND VNB sky130_fd_pr__nfet_01v8 w={wnm} l=0.15
XMP8 m clkn md VPB sky130_fd_pr__pfet_01v8_hvt w={wpm} l=0.15
XMP9 md mf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpm} l=0.15
* slave: transmission gate from mf, open while CLK is high
XMN9 mf CLK s VNB sky130_fd_pr__nfet_01v8 w={wns} l=0.15
XMP10 mf clkn s VPB sky130_fd_pr__pfet_01v8_hvt w={wps} l=0.15
* slave forward gate sf = !(PRE_B & (s | clr)), PRE_B split over the two n branches
XMN10 sa PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMN11 sf s sa VNB sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMN12 sf clr sa2 VNB sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMN13 sa2 PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMP11 sf PRE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15
XMP12 sb clr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15
XMP13 sf s sb VPB sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15
* slave keeper, on while CLK is low
XMN14 s clkn sc VNB sky130_fd_pr__nfet_01v8 w={wns} l=0.15
XMN15 sc sf VGND VNB sky130_fd_pr__nfet_01v8 w={wns} l=0.15
XMP14 s CLK sd VPB sky130_fd_pr__pfet_01v8_hvt w={wps} l=0.15
XMP15 sd sf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wps} l=0.15
* outputs, skewed: the slave node falls early and rises late
XMN16 Q s VGND VNB sky130_fd_pr__nfet_01v8 w={wnq} l=0.15
XMP16 Q s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpq} l=0.15
XMN17 Q_N sf VGND VNB sky130_fd_pr__nfet_01v8 w={wnn} l=0.15
XMP17 Q_N sf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpn} l=0.15
XMN18 qn sf VGND VNB sky130_fd_pr__nfet_01v8 w={wnn} l=0.15
XMP18 qn sf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpn} l=0.15
.ends

* NAND-only form: the classic positive edge-triggered D flip-flop of six kit nand3_1, D taken from Q_N
* g1 and g2 hold the set side, g3 and g4 the reset side, Q and Q_N are the output SR latch;
* PRE_B enters g1 and the Q gate, CLR_B enters g2, g4 and the Q_N gate, as in the 7474;
* every gate needs three inputs, so nand2_1 has no place; the input that switches on the clock edge
* takes pin A, next to Y
.subckt tffpc_nand CLK PRE_B CLR_B VGND VNB VPB VPWR Q Q_N
xg1 g2 g4 PRE_B VGND VNB VPB VPWR g1 sky130_fd_sc_hd__nand3_1
xg2 CLK g1 CLR_B VGND VNB VPB VPWR g2 sky130_fd_sc_hd__nand3_1
xg3 CLK g2 g4 VGND VNB VPB VPWR g3 sky130_fd_sc_hd__nand3_1
xg4 g3 Q_N CLR_B VGND VNB VPB VPWR g4 sky130_fd_sc_hd__nand3_1
xq g2 Q_N PRE_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__nand3_1
xqn g3 Q CLR_B VGND VNB VPB VPWR Q_N sky130_fd_sc_hd__nand3_1
.ends

* kit flip-flop with D on Q_N
.subckt tffpc_dfbbp CLK PRE_B CLR_B VGND VNB VPB VPWR Q Q_N
xff CLK Q_N CLR_B PRE_B VGND VNB VPB VPWR Q Q_N sky130_fd_sc_hd__dfbbp_1
.ends

* the bench around one form: supply, clock, clear at the start, 10 fF on each output
.subckt bench_stimulus clk clr_b vp
vp vp 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 1.133333n {vdd} 2n {vdd} 2.133333n 0 3n 0 3.133333n {vdd} 4n {vdd} 4.133333n 0
+ 5n 0 5.133333n {vdd})
vclr clr_b 0 pwl(0 0 200p 0 333.333p {vdd})
.ends

.subckt bench_ms clk q qn vp
+ wnc=0.65 wpc=0.65 wnr=0.42 wpr=0.42 wnm=0.65 wpm=0.65 wna=0.65 wpa=0.65
+ wns=0.65 wps=0.65 wno=0.65 wpo=0.65 wnq=0.65 wpq=0.42 wnn=0.55 wpn=1
xs clk clr_b vp bench_stimulus
xcell clk vp clr_b 0 0 vp vp q qn tffpc_ms wnc={wnc} wpc={wpc} wnr={wnr} wpr={wpr}
+ wnm={wnm} wpm={wpm} wna={wna} wpa={wpa} wns={wns} wps={wps} wno={wno} wpo={wpo}
+ wnq={wnq} wpq={wpq} wnn={wnn} wpn={wpn}
cq q 0 10f
cqn qn 0 10f
.ends

.subckt bench_chosen clk q qn vp
xs clk clr_b vp bench_stimulus
xcell clk vp clr_b 0 0 vp vp q qn udm_tffpc_1
cq q 0 10f
cqn qn 0 10f
.ends

.subckt bench_nand clk q qn vp
xs clk clr_b vp bench_stimulus
xcell clk vp clr_b 0 0 vp vp q qn tffpc_nand
cq q 0 10f
cqn qn 0 10f
.ends

.subckt bench_dfbbp clk q qn vp
xs clk clr_b vp bench_stimulus
xcell clk vp clr_b 0 0 vp vp q qn tffpc_dfbbp
cq q 0 10f
cqn qn 0 10f
.ends
