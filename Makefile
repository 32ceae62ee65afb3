PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH

CELLS := cascode_filter
SIZING := layout/cascode_filter.toml

.PHONY: all gds netlist drc test signoff clean

all: gds netlist

# LAYOUT
gds: $(CELLS:%=build/gds/%.gds)

build/gds/cascode_filter.gds: ankpsr/layout/cascode_filter.py ankpsr/sizing.py $(SIZING)
	@mkdir -p $(@D)
	klayout -zz -r ankpsr/layout/cascode_filter.py -rd sizing=$(SIZING) -rd out=$@

# SCHEMATIC AND NETLIST
netlist:
	$(PYTHON) -m ankpsr.schematic render $(SIZING) xschem/cascode_filter.sch
	$(PYTHON) -m ankpsr.schematic netlist xschem/cascode_filter.sch build/netlist/cascode_filter.spice
	cp build/netlist/cascode_filter.spice netlist/cascode_filter.spice

# KIT DRC WHILE DRAWING
drc: gds
	@echo "drc: not written yet"; false

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ldo_cascode.toml

clean:
	rm -rf build
