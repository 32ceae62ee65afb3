PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH

CELLS := cascode_filter iso_nmos
SIZING := layout/cascode_filter.toml

.PHONY: all gds netlist views drc test signoff venv clean distclean

all: gds netlist

# PYTHON ENVIRONMENT
# Built once from the machine's python3, so the package and its test extras never depend on
# what that Python has installed. A change to pyproject.toml rebuilds it.
VENV := .venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON ?= python3

venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# LAYOUT
gds: $(CELLS:%=build/gds/%.gds)

build/gds/cascode_filter.gds: ankpsr/layout/cascode_filter.py ankpsr/layout/drawing.py ankpsr/layout/geometry.py ankpsr/sizing.py $(SIZING)
	@mkdir -p $(@D)
	klayout -zz -r ankpsr/layout/cascode_filter.py -rd sizing=$(SIZING) -rd out=$@

build/gds/iso_nmos.gds: ankpsr/layout/iso_nmos.py ankpsr/layout/drawing.py ankpsr/layout/geometry.py
	@mkdir -p $(@D)
	klayout -zz -r ankpsr/layout/iso_nmos.py -rd w=10 -rd l=0.45 -rd fingers=2 -rd out=$@

# SCHEMATIC AND NETLIST
LDO_SIZING := layout/ldo_cascode.toml

netlist: build/netlist/cascode_filter.spice build/netlist/ldo_cascode.spice

build/netlist/cascode_filter.spice: $(SIZING) templates/cascode_filter.sch.j2 xschem/cascode_filter.sym ankpsr/schematic.py ankpsr/sizing.py | $(VENV)/ready
	@mkdir -p build/xschem
	cp xschem/cascode_filter.sym build/xschem/cascode_filter.sym
	$(PYTHON) -m ankpsr.schematic render $(SIZING) build/xschem/cascode_filter.sch
	$(PYTHON) -m ankpsr.schematic netlist build/xschem/cascode_filter.sch $@ --as xschem/cascode_filter.sch

# X1 needs cascode_filter's symbol and schematic in build/xschem, which its own rule puts there.
build/netlist/ldo_cascode.spice: $(LDO_SIZING) templates/ldo_cascode.sch.j2 xschem/ldo_cascode.sym build/netlist/cascode_filter.spice ankpsr/schematic.py | $(VENV)/ready
	@mkdir -p build/xschem
	cp xschem/ldo_cascode.sym build/xschem/ldo_cascode.sym
	$(PYTHON) -m ankpsr.schematic render --cell ldo_cascode $(LDO_SIZING) build/xschem/ldo_cascode.sch
	$(PYTHON) -m ankpsr.schematic netlist build/xschem/ldo_cascode.sch $@ --as xschem/ldo_cascode.sch

# Committed views; signoff's rebuilt check compares them with the build.
views: netlist
	cp build/xschem/cascode_filter.sch xschem/cascode_filter.sch
	cp build/netlist/cascode_filter.spice netlist/cascode_filter.spice
	cp build/xschem/ldo_cascode.sch xschem/ldo_cascode.sch
	cp build/netlist/ldo_cascode.spice netlist/ldo_cascode.spice

# KIT DRC WHILE DRAWING
# signoff runs the kit's KLayout deck and judges its report, so drawing uses the same check.
drc: gds
	signoff run signoff/ldo_cascode.toml --only drc

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# Each configuration's log stays in build/ for CI, which reads its last line.
CONFIGS := ldo_cascode bandgap

signoff: all
	@for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml 2>&1 | tee build/signoff_$$config.txt || exit 1; \
	done

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)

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

handcalc: $(VENV)/ready
	{ echo "# ankpsr handcalc --op $(FILTER_RUNS)/filter_op_schematic.txt --ac $(FILTER_RUNS)/filter_extracted.txt"; \
	  $(PYTHON) -m ankpsr handcalc --op $(FILTER_RUNS)/filter_op_schematic.txt --ac $(FILTER_RUNS)/filter_extracted.txt; } \
	  > $(FILTER_RUNS)/handcalc_tt.txt; status=$$?; cat $(FILTER_RUNS)/handcalc_tt.txt; exit $$status

# STAGE-1 MODEL
# The device tables are measured once per corner with ngspice and committed; the records below are
# made from them and from layout/ldo_cascode.toml.
MODEL_RUNS := runs/model
ANKPSR = $(PYTHON) -m ankpsr

.PHONY: tables model-runs filter-sweep
TABLE_CHECK = python -m ankpsr.tables check signoff/ldo_cascode.toml tables tt ss_cold ss_hot_fastrc ff_hot

tables: $(VENV)/ready
	@mkdir -p $(MODEL_RUNS)
	$(ANKPSR) model --tables
	{ echo "# $(TABLE_CHECK)"; $(VENV)/bin/$(TABLE_CHECK); } > $(MODEL_RUNS)/tables_check.txt

# signoff sim prints at most 30 figures a line, so the bench measures one curve and unit per part
filter-sweep: all
	@mkdir -p $(MODEL_RUNS)
	{ echo "# $(SIM) filter_sweep --at part=1,2,3,4 -j 4"; $(SIM) filter_sweep --at part=1,2,3,4 -j 4; } \
	  > $(MODEL_RUNS)/filter_sweep_extracted.txt
	{ echo "# $(SIM) filter_sweep --at part=1,2,3,4 -j 4 --schematic"; $(SIM) filter_sweep --at part=1,2,3,4 -j 4 --schematic; } \
	  > $(MODEL_RUNS)/filter_sweep_schematic.txt

model-runs: $(VENV)/ready
	@mkdir -p $(MODEL_RUNS)
	{ echo "# ankpsr model"; $(ANKPSR) model; } > $(MODEL_RUNS)/ldo_model.txt
	$(ANKPSR) model --plot doc/ldo_model_psrr.png
	{ echo "# ankpsr model --compare-cell $(MODEL_RUNS)/filter_sweep_extracted.txt"; \
	  $(ANKPSR) model --compare-cell $(MODEL_RUNS)/filter_sweep_extracted.txt; } > $(MODEL_RUNS)/cell_vs_ac.txt

# Sizing studies around the hand-sized start, cited by doc/ldo_model.rst
STUDIES := bleeder latency drive kick vswd_ripple
STUDY_bleeder := --vary bleeder.current=20e-6,50e-6,80e-6
STUDY_latency := --vary boost.trigger_delay_s=2e-9,3e-9,5e-9,8e-9
STUDY_drive := --vary drive.z_cap=3e-12,4e-12,6e-12 --vary drive.sensor_adaptive=5e-4,7e-4,1e-3,1.4e-3
STUDY_kick := --vary boost.kick_swing_v=1.2,1.6,2.0 --vary drive.pullup_base=10e-6,12e-6
STUDY_vswd_ripple := --vary pump_vdrv.vswd_ripple=0,0.3,1

.PHONY: model-study
model-study: $(STUDIES:%=$(MODEL_RUNS)/study_%.txt)

$(MODEL_RUNS)/study_%.txt: layout/ldo_cascode.toml ankpsr/model.py | $(VENV)/ready
	@mkdir -p $(@D)
	{ echo "# ankpsr model $(STUDY_$*)"; $(ANKPSR) model $(STUDY_$*); } > $@

# LDO CORE RUN RECORDS
# Each record starts with the command that wrote it; doc/ldo_core.rst cites them.
CORE_RUNS := runs/ldo_core
CORE_CORNERS := tt ss_cold ss_hot_fastrc ff_hot ff_cold_slowrc ss_hot_lowbias ff_hot_lowbias ss_cold_highbias ff_cold_highbias
JOBS ?= 4
VDS_TARGETS := 0.1,0.085,0.075,0.06,0.05,0.04,0.03
REST_CHECK_LOADS := 0 0.0001
RELEASE_VINS := 1.5,1.8,2.5,3.6

.PHONY: core-runs
core-runs: netlist
	@mkdir -p $(CORE_RUNS)
	for bench in dc psrr; do \
	  { echo "# $(SIM) $$bench --schematic -j $(JOBS)"; $(SIM) $$bench --schematic -j $(JOBS); } > $(CORE_RUNS)/$${bench}_schematic.txt; \
	  tail -n 1 $(CORE_RUNS)/$${bench}_schematic.txt | grep -q '^Not a sign-off' || exit 1; \
	done
	{ echo "# $(SIM) loop --schematic --at vdd=1.5,3.6 -j $(JOBS)"; $(SIM) loop --schematic --at vdd=1.5,3.6 -j $(JOBS); } \
	  > $(CORE_RUNS)/loop_schematic.txt; tail -n 1 $(CORE_RUNS)/loop_schematic.txt | grep -q '^Not a sign-off'
	{ echo "# $(SIM) psrr --schematic --at vdd=1.9,2.5,3.0,3.6 -j $(JOBS)"; $(SIM) psrr --schematic --at vdd=1.9,2.5,3.0,3.6 -j $(JOBS); } \
	  > $(CORE_RUNS)/psrr_high_vin.txt; tail -n 1 $(CORE_RUNS)/psrr_high_vin.txt | grep -q '^Not a sign-off'
	{ echo "# $(SIM) release --schematic --at vdd=$(RELEASE_VINS) -j $(JOBS)"; $(SIM) release --schematic --at vdd=$(RELEASE_VINS) -j $(JOBS); } \
	  > $(CORE_RUNS)/release_schematic.txt; tail -n 1 $(CORE_RUNS)/release_schematic.txt | grep -q '^Not a sign-off'
	printf '%s\n' $(CORE_CORNERS) | xargs -P $(JOBS) -I{} sh -c \
	  '{ echo "# python3 benches/ldo_release_check.py {}"; python3 benches/ldo_release_check.py {}; } > $(CORE_RUNS)/release_check_{}.txt'
	printf '%s\n' $(CORE_CORNERS) | xargs -P $(JOBS) -I{} sh -c \
	  '{ echo "# python3 benches/ldo_psrr_split.py {}"; python3 benches/ldo_psrr_split.py {}; } > $(CORE_RUNS)/psrr_split_{}.txt'
	{ echo "# python3 benches/ldo_psrr_split.py ss_hot_fastrc --vds $(VDS_TARGETS)"; \
	  python3 benches/ldo_psrr_split.py ss_hot_fastrc --vds $(VDS_TARGETS); } > $(CORE_RUNS)/psrr_vds_ss_hot_fastrc.txt
	for load in $(REST_CHECK_LOADS); do \
	  { echo "# python3 benches/ldo_rest_check.py ss_hot_lowbias --load $$load"; \
	    python3 benches/ldo_rest_check.py ss_hot_lowbias --load $$load; } > $(CORE_RUNS)/rest_check_ss_hot_lowbias_$$load.txt || exit 1; \
	done

# The planted faults on Z, each on a copy of the tree in build/fault-runs/ with its patch applied: the loop
# bench at every corner, and for small_z_cap the rest transient against the loop bench at ss_hot_lowbias
# and 0.1 mA (without CZ that transient grows instead of decaying, so it has no damping to read).
Z_FAULTS := open_z_cap small_z_cap

.PHONY: fault-runs
fault-runs: $(VENV)/ready
	@mkdir -p $(CORE_RUNS)
	for fault in $(Z_FAULTS); do \
	  copy=build/fault-runs/$$fault; rm -rf $$copy; mkdir -p $$copy; \
	  git ls-files -co --exclude-standard | tar -cf - -T - | tar -xf - -C $$copy || exit 1; \
	  ln -s $(CURDIR)/$(VENV) $$copy/$(VENV); \
	  ( cd $$copy && patch -s -p1 < tests/faults/$$fault.patch && $(MAKE) -s netlist views ) || exit 1; \
	  { echo "# tests/faults/$$fault.patch applied with patch -p1 to a copy of the tree, make netlist views, then:"; \
	    echo "# $(SIM) loop --schematic --at vdd=1.5,3.6 -j $(JOBS)"; \
	    ( cd $$copy && $(SIM) loop --schematic --at vdd=1.5,3.6 -j $(JOBS) ); } > $(CORE_RUNS)/loop_$$fault.txt; \
	  tail -n 1 $(CORE_RUNS)/loop_$$fault.txt | grep -q '^Not a sign-off' || exit 1; \
	done
	{ echo "# tests/faults/small_z_cap.patch applied with patch -p1 to a copy of the tree, make netlist views, then:"; \
	  echo "# python3 benches/ldo_rest_check.py ss_hot_lowbias --load 0.0001"; \
	  ( cd build/fault-runs/small_z_cap && python3 benches/ldo_rest_check.py ss_hot_lowbias --load 0.0001 ); } \
	  > $(CORE_RUNS)/rest_small_z_cap.txt
