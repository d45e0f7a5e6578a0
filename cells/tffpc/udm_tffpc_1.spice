.subckt udm_tffpc_1 CLK PRE_B CLR_B VGND VNB VPB VPWR Q Q_N
* clock buffer: CLK drives one inverter, and every clocked device takes clkn and clkp
XMN0 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN19 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP19 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* preset and clear
XMN1 pre PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 pre PRE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 clr CLR_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 clr CLR_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master: transmission gate from the inner copy of Q_N, open while CLK is low
XMN3 qn clkn m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 qn clkp m VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* master forward gate mf = !(pre | CLR_B & m), pre split over the two p branches; the m device stands at
* VPWR, so that mb is driven high once m falls under a preset instead of floating until PRE_B rises
XMN4 mf pre VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 mf CLR_B ma VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 ma m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP5 mf pre mb VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP6 mf CLR_B mc2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP7 mc2 pre VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* master keeper, on while CLK is high
XMN7 m clkp mc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 mc mf VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 m clkn md VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP9 md mf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave: transmission gate from mf, open while CLK is high
XMN9 mf clkp s VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP10 mf clkn s VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* slave forward gate sf = !(PRE_B & (s | clr)), PRE_B split over the two n branches
XMN10 sa PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN11 sf s sa VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN12 sf clr sa2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN13 sa2 PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP11 sf PRE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP12 sb clr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP13 sf s sb VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* slave keeper, on while CLK is low
XMN14 s clkn sc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN15 sc sf VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP14 s clkp sd VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP15 sd sf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* outputs: Q from the slave node, and Q_N through a second stage y, skewed so that both outputs
* rise and fall together
XMN16 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP16 Q s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN20 y s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP20 y s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMN17 Q_N y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP17 Q_N y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* inner copy of Q_N for the master, so that the master's gate never shares charge with the output pin
XMN18 qn y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP18 qn y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
