# one characterisation job per cell and corner, run with -j from the top Makefile

BUILD ?= build
PYTHON ?= python3
CELLS ?=
CORNERS ?= tt ss
CHARACTERISE := $(PYTHON) tools/characterise/characterise.py
SOURCES := $(wildcard tools/characterise/*.py) cells/library.toml signoff/udmon.toml

LIBS := $(foreach corner,$(CORNERS),$(BUILD)/lib/udmon_$(corner).lib)
MODELS := $(foreach cell,$(CELLS),$(BUILD)/verilog/$(cell).v)

.PHONY: all
all: $(LIBS) $(MODELS)

define corner_rules
$(BUILD)/characterise/$(1)/%.json: $(BUILD)/extracted/%.spice $(BUILD)/lef/%.lef $(SOURCES)
	$(CHARACTERISE) cell $$* --corner $(1)

$(BUILD)/lib/udmon_$(1).lib: $(foreach cell,$(CELLS),$(BUILD)/characterise/$(1)/$(cell).json)
	$(CHARACTERISE) liberty --corner $(1) --out $$@ $$^
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# specify delays come from the typical corner
$(BUILD)/verilog/%.v: $(BUILD)/lib/udmon_tt.lib
	$(CHARACTERISE) verilog $* --lib $< --out $(BUILD)/verilog
