# the rings are free-running loops with no clock; the pad net is the only load given
set_load 0.050 [get_ports mon_out]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [get_ports {en sel[0] rst_b}]
