.subckt udm_tffpc_1 CLK PRE_B CLR_B VGND VNB VPB VPWR Q Q_N
* local inverted clock, preset and clear
XMN0 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN1 pre PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 pre PRE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 clr CLR_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 clr CLR_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master: transmission gate from the inner copy of Q_N, open while CLK is low
XMN3 qn clkn m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 qn CLK m VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* master forward gate mf = !(pre | CLR_B & m), pre split over the two p branches
XMN4 mf pre VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 mf CLR_B ma VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 ma m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 mb pre VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP5 mf m mb VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP6 mf CLR_B mc2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP7 mc2 pre VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* master keeper, on while CLK is high
XMN7 m CLK mc VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN8 mc mf VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP8 m clkn md VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP9 md mf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* slave: transmission gate from mf, open while CLK is high
XMN9 mf CLK s VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP10 mf clkn s VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* slave forward gate sf = !(PRE_B & (s | clr)), PRE_B split over the two n branches
XMN10 sa PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN11 sf s sa VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN12 sf clr sa2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN13 sa2 PRE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP11 sf PRE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP12 sb clr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP13 sf s sb VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* slave keeper, on while CLK is low
XMN14 s clkn sc VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN15 sc sf VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP14 s CLK sd VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP15 sd sf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* outputs, skewed: the slave node falls early and rises late
XMN16 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP16 Q s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN17 Q_N sf VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP17 Q_N sf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* inner copy of Q_N for the master, so that the master's gate never shares charge with the output pin
XMN18 qn sf VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP18 qn sf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
