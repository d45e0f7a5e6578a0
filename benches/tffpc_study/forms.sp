* the flip-flop forms and their bench, included by tffpc_tt.sp and tffpc_ss.sp
* every bench has its own supply and its own ideal clock, so that each one's energy can be read apart
* CLK: a full swing in 133.333 ps is the 80 ps 20-80 % ramp; rising edges at 1, 3 and 5 ns
* CLR_B: low until 200 ps, so every form starts cleared; PRE_B stays high

* master-slave form: the devices and nets of cells/tffpc/udm_tffpc_1.spice, which tests/tffpc_study
* holds this copy to, with one n and one p width per group: c both clock inverters, r pre and clr
* inverters, t master gate, k both keepers, a master AOI21, s slave gate, o slave OAI21, q Q inverter,
* y the second stage on s, n Q_N inverter, i its inner copy; the defaults are the schematic's
.subckt tffpc_ms CLK PRE_B CLR_B VGND VNB VPB VPWR Q Q_N
+ wnc=0.65 wpc=0.84 wnr=0.42 wpr=0.42 wnt=0.65 wpt=0.65 wnk=0.42 wpk=0.42 wna=0.65 wpa=0.84 wns=0.65 wps=0.65
+ wno=0.65 wpo=0.84 wnq=0.65 wpq=0.64 wny=0.65 wpy=0.5 wnn=0.42 wpn=1 wni=0.42 wpi=0.64
XMN0 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w={wnc} l=0.15
XMP0 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpc} l=0.15
XMN19 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w={wnc} l=0.15
XMP19 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpc} l=0.15
XMN1 pre PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w={wnr} l=0.15
XMP1 pre PRE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpr} l=0.15
XMN2 clr CLR_B VGND VNB sky130_fd_pr__nfet_01v8 w={wnr} l=0.15
XMP2 clr CLR_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpr} l=0.15
XMN3 qn clkn m VNB sky130_fd_pr__nfet_01v8 w={wnt} l=0.15
XMP3 qn clkp m VPB sky130_fd_pr__pfet_01v8_hvt w={wpt} l=0.15
XMN4 mf pre VGND VNB sky130_fd_pr__nfet_01v8 w={wna} l=0.15
XMN5 mf CLR_B ma VNB sky130_fd_pr__nfet_01v8 w={wna} l=0.15
XMN6 ma m VGND VNB sky130_fd_pr__nfet_01v8 w={wna} l=0.15
XMP4 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15
XMP5 mf pre mb VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15
XMP6 mf CLR_B mc2 VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15
XMP7 mc2 pre VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15
XMN7 m clkp mc VNB sky130_fd_pr__nfet_01v8 w={wnk} l=0.15
XMN8 mc mf VGND VNB sky130_fd_pr__nfet_01v8 w={wnk} l=0.15
XMP8 m clkn md VPB sky130_fd_pr__pfet_01v8_hvt w={wpk} l=0.15
XMP9 md mf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpk} l=0.15
XMN9 mf clkp s VNB sky130_fd_pr__nfet_01v8 w={wns} l=0.15
XMP10 mf clkn s VPB sky130_fd_pr__pfet_01v8_hvt w={wps} l=0.15
XMN10 sa PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMN11 sf s sa VNB sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMN12 sf clr sa2 VNB sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMN13 sa2 PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMP11 sf PRE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15
XMP12 sb clr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15
XMP13 sf s sb VPB sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15
XMN14 s clkn sc VNB sky130_fd_pr__nfet_01v8 w={wnk} l=0.15
XMN15 sc sf VGND VNB sky130_fd_pr__nfet_01v8 w={wnk} l=0.15
XMP14 s clkp sd VPB sky130_fd_pr__pfet_01v8_hvt w={wpk} l=0.15
XMP15 sd sf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpk} l=0.15
XMN16 Q s VGND VNB sky130_fd_pr__nfet_01v8 w={wnq} l=0.15
XMP16 Q s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpq} l=0.15
XMN20 y s VGND VNB sky130_fd_pr__nfet_01v8 w={wny} l=0.15
XMP20 y s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpy} l=0.15
XMN17 Q_N y VGND VNB sky130_fd_pr__nfet_01v8 w={wnn} l=0.15
XMP17 Q_N y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpn} l=0.15
XMN18 qn y VGND VNB sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XMP18 qn y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
.ends

* the buffered form before the second stage y: Q_N and the inner copy take their gates from sf
.subckt tffpc_buffered CLK PRE_B CLR_B VGND VNB VPB VPWR Q Q_N
+ wnc=0.42 wpc=0.64 wnr=0.42 wpr=0.42 wnt=0.65 wpt=0.65 wnk=0.42 wpk=0.42 wna=0.65 wpa=0.84
+ wns=0.65 wps=0.65 wno=0.84 wpo=1 wnq=0.65 wpq=0.84 wnn=0.65 wpn=1 wni=0.42 wpi=0.64
XMN0 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w={wnc} l=0.15
XMP0 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpc} l=0.15
XMN19 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w={wnc} l=0.15
XMP19 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpc} l=0.15
XMN1 pre PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w={wnr} l=0.15
XMP1 pre PRE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpr} l=0.15
XMN2 clr CLR_B VGND VNB sky130_fd_pr__nfet_01v8 w={wnr} l=0.15
XMP2 clr CLR_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpr} l=0.15
XMN3 qn clkn m VNB sky130_fd_pr__nfet_01v8 w={wnt} l=0.15
XMP3 qn clkp m VPB sky130_fd_pr__pfet_01v8_hvt w={wpt} l=0.15
XMN4 mf pre VGND VNB sky130_fd_pr__nfet_01v8 w={wna} l=0.15
XMN5 mf CLR_B ma VNB sky130_fd_pr__nfet_01v8 w={wna} l=0.15
XMN6 ma m VGND VNB sky130_fd_pr__nfet_01v8 w={wna} l=0.15
XMP4 mb pre VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15
XMP5 mf m mb VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15
XMP6 mf CLR_B mc2 VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15
XMP7 mc2 pre VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15
XMN7 m clkp mc VNB sky130_fd_pr__nfet_01v8 w={wnk} l=0.15
XMN8 mc mf VGND VNB sky130_fd_pr__nfet_01v8 w={wnk} l=0.15
XMP8 m clkn md VPB sky130_fd_pr__pfet_01v8_hvt w={wpk} l=0.15
XMP9 md mf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpk} l=0.15
XMN9 mf clkp s VNB sky130_fd_pr__nfet_01v8 w={wns} l=0.15
XMP10 mf clkn s VPB sky130_fd_pr__pfet_01v8_hvt w={wps} l=0.15
XMN10 sa PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMN11 sf s sa VNB sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMN12 sf clr sa2 VNB sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMN13 sa2 PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMP11 sf PRE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15
XMP12 sb clr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15
XMP13 sf s sb VPB sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15
XMN14 s clkn sc VNB sky130_fd_pr__nfet_01v8 w={wnk} l=0.15
XMN15 sc sf VGND VNB sky130_fd_pr__nfet_01v8 w={wnk} l=0.15
XMP14 s clkp sd VPB sky130_fd_pr__pfet_01v8_hvt w={wpk} l=0.15
XMP15 sd sf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpk} l=0.15
XMN16 Q s VGND VNB sky130_fd_pr__nfet_01v8 w={wnq} l=0.15
XMP16 Q s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpq} l=0.15
XMN17 Q_N sf VGND VNB sky130_fd_pr__nfet_01v8 w={wnn} l=0.15
XMP17 Q_N sf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpn} l=0.15
XMN18 qn sf VGND VNB sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XMP18 qn sf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
.ends

* the previous drawn cell: CLK drives the clock inverter, the master gate's p device and both
* keepers' clocked devices; its sizes are the drawn cell's before the clock was buffered
.subckt tffpc_previous CLK PRE_B CLR_B VGND VNB VPB VPWR Q Q_N
+ wnc=0.65 wpc=0.65 wnr=0.42 wpr=0.42 wnm=0.65 wpm=0.65 wna=0.65 wpa=0.65
+ wns=0.65 wps=0.65 wno=0.65 wpo=0.65 wnq=0.65 wpq=0.42 wnn=0.55 wpn=1
XMN0 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w={wnc} l=0.15
XMP0 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpc} l=0.15
XMN1 pre PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w={wnr} l=0.15
XMP1 pre PRE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpr} l=0.15
XMN2 clr CLR_B VGND VNB sky130_fd_pr__nfet_01v8 w={wnr} l=0.15
XMP2 clr CLR_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpr} l=0.15
XMN3 qn clkn m VNB sky130_fd_pr__nfet_01v8 w={wnm} l=0.15
XMP3 qn CLK m VPB sky130_fd_pr__pfet_01v8_hvt w={wpm} l=0.15
XMN4 mf pre VGND VNB sky130_fd_pr__nfet_01v8 w={wna} l=0.15
XMN5 mf CLR_B ma VNB sky130_fd_pr__nfet_01v8 w={wna} l=0.15
XMN6 ma m VGND VNB sky130_fd_pr__nfet_01v8 w={wna} l=0.15
XMP4 mb pre VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15
XMP5 mf m mb VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15
XMP6 mf CLR_B mc2 VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15
XMP7 mc2 pre VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l=0.15
XMN7 m CLK mc VNB sky130_fd_pr__nfet_01v8 w={wnm} l=0.15
XMN8 mc mf VGND VNB sky130_fd_pr__nfet_01v8 w={wnm} l=0.15
XMP8 m clkn md VPB sky130_fd_pr__pfet_01v8_hvt w={wpm} l=0.15
XMP9 md mf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpm} l=0.15
XMN9 mf CLK s VNB sky130_fd_pr__nfet_01v8 w={wns} l=0.15
XMP10 mf clkn s VPB sky130_fd_pr__pfet_01v8_hvt w={wps} l=0.15
XMN10 sa PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMN11 sf s sa VNB sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMN12 sf clr sa2 VNB sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMN13 sa2 PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMP11 sf PRE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15
XMP12 sb clr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15
XMP13 sf s sb VPB sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15
XMN14 s clkn sc VNB sky130_fd_pr__nfet_01v8 w={wns} l=0.15
XMN15 sc sf VGND VNB sky130_fd_pr__nfet_01v8 w={wns} l=0.15
XMP14 s CLK sd VPB sky130_fd_pr__pfet_01v8_hvt w={wps} l=0.15
XMP15 sd sf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wps} l=0.15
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
+ wnc=0.65 wpc=0.84 wnr=0.42 wpr=0.42 wnt=0.65 wpt=0.65 wnk=0.42 wpk=0.42 wna=0.65 wpa=0.84 wns=0.65 wps=0.65
+ wno=0.65 wpo=0.84 wnq=0.65 wpq=0.64 wny=0.65 wpy=0.5 wnn=0.42 wpn=1 wni=0.42 wpi=0.64
xs clk clr_b vp bench_stimulus
xcell clk vp clr_b 0 0 vp vp q qn tffpc_ms wnc={wnc} wpc={wpc} wnr={wnr} wpr={wpr} wnt={wnt} wpt={wpt} wnk={wnk} wpk={wpk}
+ wna={wna} wpa={wpa} wns={wns} wps={wps} wno={wno} wpo={wpo} wnq={wnq} wpq={wpq}
+ wny={wny} wpy={wpy} wnn={wnn} wpn={wpn} wni={wni} wpi={wpi}
cq q 0 10f
cqn qn 0 10f
.ends

.subckt bench_buffered clk q qn vp
+ wnc=0.42 wpc=0.64 wnr=0.42 wpr=0.42 wnt=0.65 wpt=0.65 wnk=0.42 wpk=0.42 wna=0.65 wpa=0.84
+ wns=0.65 wps=0.65 wno=0.84 wpo=1 wnq=0.65 wpq=0.84 wnn=0.65 wpn=1 wni=0.42 wpi=0.64
xs clk clr_b vp bench_stimulus
xcell clk vp clr_b 0 0 vp vp q qn tffpc_buffered wnc={wnc} wpc={wpc} wnr={wnr} wpr={wpr}
+ wnt={wnt} wpt={wpt} wnk={wnk} wpk={wpk} wna={wna} wpa={wpa} wns={wns} wps={wps} wno={wno} wpo={wpo}
+ wnq={wnq} wpq={wpq} wnn={wnn} wpn={wpn} wni={wni} wpi={wpi}
cq q 0 10f
cqn qn 0 10f
.ends

.subckt bench_chosen clk q qn vp
xs clk clr_b vp bench_stimulus
xcell clk vp clr_b 0 0 vp vp q qn udm_tffpc_1
cq q 0 10f
cqn qn 0 10f
.ends

.subckt bench_previous clk q qn vp
xs clk clr_b vp bench_stimulus
xcell clk vp clr_b 0 0 vp vp q qn tffpc_previous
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
