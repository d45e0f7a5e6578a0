udm_nand2_1 extracted netlist at ss

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/extracted/udm_nand2_1.spice

.temp 100
.param vdd=1.6
.options noinit
.include nand2_extracted.sp

.end
