.subckt udm_nand2_1 A B VGND VNB VPB VPWR Y
XMN0 Y A stack VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN1 stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
