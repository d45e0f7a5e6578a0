# the clocks are gated and divided inside the block and no timing step runs, so none is declared
set_load 0.010 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [all_inputs]
