# the monitor block from its structural netlist to a routed database, run from the project's root
BUILD ?= build
JOBS ?= $(shell nproc)
FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3

RUN := $(BUILD)/block
RESULTS := $(RUN)/results/sky130hd/udm_monitor/base
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all
all: $(RUN)/udm_monitor.v $(RUN)/udm_monitor.spice $(RUN)/udm_monitor.gds

$(RUN)/udm_monitor.v: block/netlist.py
	@mkdir -p $(RUN)
	python3 block/netlist.py --out $@

$(RUN)/udm_monitor.spice: block/udm_monitor.v tools/block/schematic.py $(wildcard cells/*/udm_*.spice)
	@mkdir -p $(RUN)
	python3 tools/block/schematic.py block/udm_monitor.v --cells 'cells/*/udm_*.spice' $(KIT_SPICE) --out $@

# every run starts from an empty flow folder, so the routed block is always the netlist's
$(RUN)/udm_monitor.gds: block/udm_monitor.v block/config.mk block/constraint.sdc block/*.tcl tools/block/pin_metal.py \
		$(wildcard lef/udm_*.lef) lib/udmon_tt.lib $(wildcard $(BUILD)/gds/udm_*.gds)
	rm -rf $(RUN)/logs $(RUN)/objects $(RUN)/reports $(RUN)/results
	@mkdir -p $(RUN)
	cd $(RUN) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		UDMON_ROOT=$(CURDIR) FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(JOBS) > flow.log 2>&1 \
		|| { tail -40 flow.log; echo "the block flow failed; see $(RUN)/flow.log"; exit 1; }
	cp $(RESULTS)/6_final.odb $(RUN)/udm_monitor.odb
	cp $(RESULTS)/6_final.spef $(RUN)/udm_monitor.spef
	cp $(RESULTS)/6_final.gds $@
	$(PYTHON_EXE) tools/block/pin_metal.py $@
	BLOCK_ODB=$(RUN)/udm_monitor.odb openroad -no_init -no_splash -exit block/area.tcl
	grep -h '^Design area' $(RUN)/logs/sky130hd/udm_monitor/base/6_report.log | sed 's/^/block: /'
