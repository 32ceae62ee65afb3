PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH

CELLS := cascode_filter
SIZING := layout/cascode_filter.toml

.PHONY: all gds netlist views drc test signoff clean

all: gds netlist

# LAYOUT
gds: $(CELLS:%=build/gds/%.gds)

build/gds/cascode_filter.gds: ankpsr/layout/cascode_filter.py ankpsr/layout/geometry.py ankpsr/sizing.py $(SIZING)
	@mkdir -p $(@D)
	klayout -zz -r ankpsr/layout/cascode_filter.py -rd sizing=$(SIZING) -rd out=$@

# SCHEMATIC AND NETLIST
netlist: build/netlist/cascode_filter.spice

build/netlist/cascode_filter.spice: $(SIZING) templates/cascode_filter.sch.j2 xschem/cascode_filter.sym ankpsr/schematic.py ankpsr/sizing.py
	@mkdir -p build/xschem
	cp xschem/cascode_filter.sym build/xschem/cascode_filter.sym
	$(PYTHON) -m ankpsr.schematic render $(SIZING) build/xschem/cascode_filter.sch
	$(PYTHON) -m ankpsr.schematic netlist build/xschem/cascode_filter.sch $@ --as xschem/cascode_filter.sch

# Committed views; signoff's rebuilt check compares them with the build.
views: netlist
	cp build/xschem/cascode_filter.sch xschem/cascode_filter.sch
	cp build/netlist/cascode_filter.spice netlist/cascode_filter.spice

# KIT DRC WHILE DRAWING
# signoff runs the kit's KLayout deck and judges its report, so drawing uses the same check.
drc: gds
	signoff run signoff/ldo_cascode.toml --only drc

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ldo_cascode.toml

clean:
	rm -rf build

# CELL RUN RECORDS
# Each record starts with the command that wrote it; doc/cascode_filter.rst cites them.
FILTER_RUNS := runs/cascode_filter
SIM = signoff sim signoff/ldo_cascode.toml

.PHONY: filter-runs handcalc
filter-runs: all
	@mkdir -p $(FILTER_RUNS)
	{ echo "# $(SIM) filter_op --schematic"; $(SIM) filter_op --schematic; } > $(FILTER_RUNS)/filter_op_schematic.txt
	{ echo "# $(SIM) filter --schematic"; $(SIM) filter --schematic; } > $(FILTER_RUNS)/filter_schematic.txt
	{ echo "# $(SIM) filter"; $(SIM) filter; } > $(FILTER_RUNS)/filter_extracted.txt
	$(MAKE) handcalc

handcalc:
	{ echo "# ankpsr handcalc --op $(FILTER_RUNS)/filter_op_schematic.txt --ac $(FILTER_RUNS)/filter_extracted.txt"; \
	  $(PYTHON) -m ankpsr handcalc --op $(FILTER_RUNS)/filter_op_schematic.txt --ac $(FILTER_RUNS)/filter_extracted.txt; } \
	  > $(FILTER_RUNS)/handcalc_tt.txt; status=$$?; cat $(FILTER_RUNS)/handcalc_tt.txt; exit $$status
