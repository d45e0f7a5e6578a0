udm_tffpc_1 schematic study at ss

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/tffpc/udm_tffpc_1.spice

.temp 100
.param vdd=1.6
.options noinit
.include forms.sp
.include candidates.sp

.control
set corner = ss
set tstep = 5p
.endc
.include measure.sp

.end
