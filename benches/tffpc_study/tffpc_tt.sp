udm_tffpc_1 schematic study at tt

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/tffpc/udm_tffpc_1.spice

.temp 25
.param vdd=1.8
.options noinit
.include forms.sp
.include candidates.sp

.control
set corner = tt
set tstep = 5p
.endc
.include measure.sp

.end
