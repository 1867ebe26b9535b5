PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ample_bias ample_erramp ample_iref ample_core ample_steer ample_comp ample_lshift
NETLISTS := $(CELLS:%=build/xschem/%.spice)

CORNER ?= tt
VDD ?= 3.3
VCCD ?= 1.8
TEMP ?= 27
MC ?= 1
JOBS ?= 3

.PHONY: all netlist sim cal crossings core core-gds test unit signoff pending listed datasheet sigma-views cal-transient
all: netlist core-gds rtl gl logic-build build/rtl/cal_search.vvp build/.python-packages

# the packages that the measurements, tests and plots import
build/.python-packages:
	@mkdir -p build
	python3 -m pip install -q --disable-pip-version-check pytest matplotlib numpy
	@touch $@

netlist: $(NETLISTS)

# each schematic is typed out from its device table
xschem/%.sch: xschem/tables/%.txt scripts/schematic.py
	python3 scripts/schematic.py $< $@

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

include mk/logic.mk
include mk/flow.mk
include mk/model.mk

build/rtl/cal_search.vvp: benches/cal_search.sv rtl/ample_ctrl.sv
	@mkdir -p build/rtl
	$(IVERILOG) -s cal_search -o $@ $^ $(KIT_HD_VERILOG)

# one bench at one corner in plain ngspice
bench-%: netlist
	python3 scripts/run_deck.py benches/$*.sp --corner $(CORNER) --vdd $(VDD) --vccd $(VCCD) \
	  --temp $(TEMP) --out build/bench/$*/$(CORNER)

# the output core, drawn by its script in batch Magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

core-gds: build/layout/ample_core.gds

build/layout/ample_core.gds: layout/ample_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/ample_core.log 2>&1 \
	  || { tail -20 build/layout/ample_core.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS"; exit 1; }

core: netlist core-gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/ample_core.gds doc/ample_core_layout.png
	signoff run signoff/core.toml

SIM_DIR := build/sim/$(CORNER)_$(VDD)_$(TEMP)
sim: netlist rtl build/.python-packages
	python3 scripts/run_deck.py benches/sim.sp --corner $(CORNER) --vdd $(VDD) --vccd $(VCCD) \
	  --temp $(TEMP) --out $(SIM_DIR)
	python3 benches/sim_post.py $(SIM_DIR)
	python3 scripts/plot_sim.py $(SIM_DIR) build/ample_sim.png

cal: netlist build/rtl/cal_search.vvp build/.python-packages
	python3 scripts/cal_samples.py --samples $(MC) --corner $(CORNER)

# shortest bench of each block at the crossings of the ranges, outside CI
crossings: netlist core-gds build/rtl/cal_search.vvp build/.python-packages
	python3 scripts/crossings.py --jobs $(JOBS)

# untrimmed spread of the extracted and the schematic core, 100 samples each at tt, outside CI
SIGMA_SAMPLES ?= 100
sigma-views: all build/.python-packages
	signoff sim signoff/ample.toml cal --corner tt --samples $(SIGMA_SAMPLES) -j $(JOBS) --out build/sigma/extracted
	signoff sim signoff/ample.toml cal --corner tt --samples $(SIGMA_SAMPLES) -j $(JOBS) --schematic --out build/sigma/schematic
	python3 scripts/sigma_views.py build/sigma/extracted build/sigma/schematic

# the calibration currents from a transient that steps the code, against the DC sweep, outside CI;
# CAL_RUN is a run folder of the calibration bench
CAL_RUN ?= build/signoff/ample/spec/cal/tt_sample_1
cal-transient: build/.python-packages
	python3 scripts/cal_transient.py $(CAL_RUN) --out build/cal_transient --jobs $(JOBS)

unit: build/.python-packages build/rtl/cal_search.vvp
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/ample.toml

# datasheet table and plots from one sign-off run of signoff/ample.toml
RUN_FOLDER ?= build/signoff/ample
RUN_NAME ?= local run
datasheet: build/.python-packages
	python3 scripts/datasheet_table.py $(RUN_FOLDER) --run "$(RUN_NAME)" --readme README.md
	python3 scripts/datasheet_plots.py $(RUN_FOLDER)/spec --run "$(RUN_NAME)"
	python3 scripts/plot_sim.py $(RUN_FOLDER)/spec/sim/tt doc/ample_sim_tt.png "extracted core, $(RUN_NAME)"

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: all unit ctrl-smoke ctrl-smoke-gl
	@status=0; signoff run signoff/ample.toml || status=$$?; \
	signoff run signoff/core.toml || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# runs of the first design review, outside CI
listed: netlist rtl build/.python-packages
	python3 scripts/listed.py --out build/listed | tee build/listed.txt
