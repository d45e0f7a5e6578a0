kind = "cells"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = 100

[[spec]]
name = "area_udm_inv_1"
figure = "udm_inv_1.area_um2"
max = 4.87968
unit = "um2"
cell = "udm_inv_1"

[[spec]]
name = "delay_udm_inv_1"
figure = "compare_udm_inv_1.delay_ratio"
max = 1.0
cell = "udm_inv_1"

[[spec]]
name = "area_udm_inv_4"
figure = "udm_inv_4.area_um2"
max = 8.1328
unit = "um2"
cell = "udm_inv_4"

[[spec]]
name = "area_udm_nand2_1"
figure = "udm_nand2_1.area_um2"
max = 4.87968
unit = "um2"
cell = "udm_nand2_1"

[[spec]]
name = "area_udm_nor2_1"
figure = "udm_nor2_1.area_um2"
max = 9.384
unit = "um2"
cell = "udm_nor2_1"
