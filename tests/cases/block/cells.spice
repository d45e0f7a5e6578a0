.subckt udm_inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt udm_nand2_1 A B VGND VNB VPB VPWR
+ Y
.ends
