CELLS := udm_inv_1 udm_inv_4 udm_nand2_1 udm_tffpc_1
SEQUENTIAL := udm_tffpc_1
CORNERS := tt ss

PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PYTHON_EXE PDK_ROOT PDK

JOBS := $(shell nproc)
BUILD := build
CONFIG := signoff/udmon.toml
STAGE_SECONDS := $(BUILD)/stage_seconds

# echo the command, run it, and append the stage name and its seconds even when it fails
define timed
@mkdir -p $(BUILD); echo '$(2)'; start=$$(date +%s); $(2); status=$$?; \
echo '$(1)' $$(( $$(date +%s) - start )) >> $(STAGE_SECONDS); exit $$status
endef

# prerequisites run in the order written, because check needs the tests before the sign-off
.NOTPARALLEL:
.PHONY: all udmgen views extract characterise block ff signoff report test test-after-signoff check update doc clean fault-cell

all: report

udmgen:
	$(call timed,build,cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release && cmake --build $(BUILD)/cmake -j$(JOBS))

views: udmgen
	$(call timed,views,$(BUILD)/bin/udmgen --out $(BUILD) $(CELLS))

extract: views
	$(call timed,extract,signoff extract $(CONFIG) $(CELLS))

characterise: extract
	$(call timed,characterise,$(MAKE) --no-print-directory -f tools/characterise/jobs.mk -j$(JOBS) BUILD=$(BUILD) CELLS="$(CELLS)" SEQUENTIAL="$(SEQUENTIAL)" CORNERS="$(CORNERS)")

# the monitor block through OpenROAD-flow-scripts, on the committed LEF and Liberty and the built GDS,
# then extracted for the project's own start-up runs
block: characterise
	$(call timed,block,$(MAKE) --no-print-directory -f block/flow.mk BUILD=$(BUILD) JOBS=$(JOBS) && signoff extract $(CONFIG) udm_monitor)

# ff is not a sign-off corner, so the mon_out sources are judged at ff by the project's own run of the
# extracted block, whose report the tests read
ff: block
	$(call timed,ff,python3 tools/block/ff_frequency.py --out $(BUILD)/block/ff_frequency.txt)

signoff: ff
	$(call timed,signoff,signoff run $(CONFIG))

# the spec check's own area figure is a bounding box, so the placement area from lvs is judged here;
# doc/cells.rst must be the one that this run's benches give
report: signoff
	$(call timed,report,python3 tools/report/area_check.py --config $(CONFIG) --report $(BUILD)/signoff/udmon/report.json && python3 tools/report/cells_doc.py --config $(CONFIG) --signoff $(BUILD)/signoff/udmon --check doc/cells.rst)

test: ff
	$(call timed,test,ctest --test-dir $(BUILD)/cmake --output-on-failure -j$(JOBS) --no-tests=error -LE after_signoff)

# tests that read the sign-off run's own figures
test-after-signoff: signoff
	$(call timed,test,ctest --test-dir $(BUILD)/cmake --output-on-failure -j$(JOBS) --no-tests=error -L after_signoff)

check: test report test-after-signoff

# copy the rebuilt LEF, Liberty, Verilog models and block netlist over the committed ones, after a change that moves them
update: characterise
	mkdir -p lef lib
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/
	cp $(foreach corner,$(CORNERS),$(BUILD)/lib/udmon_$(corner).lib) lib/
	for cell in $(CELLS); do cp $(BUILD)/verilog/$$cell.v $$(dirname cells/*/$$cell.spice)/; done
	python3 block/netlist.py --out block/udm_monitor.v

# write doc/cells.rst from a fresh sign-off run
doc: signoff
	python3 tools/report/cells_doc.py --config $(CONFIG) --signoff $(BUILD)/signoff/udmon --out doc/cells.rst

# one cell again for a planted fault: a copy of the project can't reuse build/cmake, which names the
# source tree by its absolute path, so it configures its own folder
fault-cell:
	cmake -S . -B $(BUILD)/fault-cmake -DCMAKE_BUILD_TYPE=Release -DBUILD_TESTING=OFF > /dev/null
	cmake --build $(BUILD)/fault-cmake --target udmgen -j$(JOBS) > /dev/null
	$(BUILD)/bin/udmgen --out $(BUILD) $(CELL)
	signoff extract $(CONFIG) $(CELL)

clean:
	rm -rf $(BUILD)
