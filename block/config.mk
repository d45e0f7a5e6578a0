# OpenROAD-flow-scripts configuration of the monitor block; UDMON_ROOT is the project's root
export DESIGN_NAME = udm_monitor
export PLATFORM = sky130hd

# the netlist is structural, so synthesis is skipped and the flow keeps every instance
export VERILOG_FILES = $(UDMON_ROOT)/block/udm_monitor.v
export SYNTH_NETLIST_FILES = $(UDMON_ROOT)/block/udm_monitor.v
export SDC_FILE = $(UDMON_ROOT)/block/constraint.sdc

export ADDITIONAL_LEFS = $(wildcard $(UDMON_ROOT)/lef/udm_*.lef)
export ADDITIONAL_LIBS = $(UDMON_ROOT)/lib/udmon_tt.lib
export ADDITIONAL_GDS = $(wildcard $(UDMON_ROOT)/build/gds/udm_*.gds)

export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

export PDN_TCL = $(UDMON_ROOT)/block/pdn.tcl
export PRE_FLOORPLAN_TCL = $(UDMON_ROOT)/block/keep.tcl
export POST_DETAIL_PLACE_TCL = $(UDMON_ROOT)/block/check_grid.tcl
export POST_FINAL_REPORT_TCL = $(UDMON_ROOT)/block/check_grid.tcl

# no buffer, tie or resize step may change the netlist
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

export PWR_NETS_VOLTAGES = VPWR 1.8
export GND_NETS_VOLTAGES = VGND 0.0

export OR_SEED = 1
