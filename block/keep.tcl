# the routed netlist must be the structural one, so no instance or signal net may be resized or buffered;
# the signal nets are marked before the supply nets exist, which pdngen must still give pins, and the
# supplies are joined before the instances are marked, because global_connect skips those
set_dont_touch [get_nets *]
source $::env(UDMON_ROOT)/block/supplies.tcl
set_dont_touch [get_cells *]
