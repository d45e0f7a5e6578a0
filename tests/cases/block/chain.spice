* schematic of chain, written by tools/block/schematic.py from tests/cases/block/chain.v
.subckt chain a b[1] b[0] y VPWR VGND
Xfirst a VGND VGND VPWR VPWR n1 udm_inv_1
Xsecond n1 b[1] VGND VGND VPWR VPWR n2 udm_nand2_1
Xthird n2 VGND VGND VPWR VPWR y udm_inv_1
.ends chain
