# Yarix

SHELL := /bin/bash
CONFIG := signoff/yarix.toml
PYTHON ?= python3
CORNER ?= tt

LOGIC_SOURCES := logic/ctrl_cosim.v logic/ctrl.sv
COSIM := build/logic/ctrl_cosim.so

.PHONY: all logic logic-bench test channel sim trim-range crossings knee flow signoff layout layout-png clean

all: logic

# Build the controller for d_cosim
logic: $(COSIM)

$(COSIM): $(LOGIC_SOURCES)
	@mkdir -p build/logic
	@echo "vlnggen: building $@"
	cd build/logic && rm -rf ctrl_cosim_obj_dir && \
		ngspice vlnggen $(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f $@ || (cat build/logic/vlnggen.log; echo "vlnggen wrote no $@"; exit 1)

# Draw the CDS core in Magic
LAYOUT_SOURCES := layout/cds_core.tcl layout/cds_array.tcl layout/ota_fc.tcl
CORE_GDS := build/layout/cds_core.gds

layout: $(CORE_GDS)

$(CORE_GDS): $(LAYOUT_SOURCES)
	@mkdir -p build/layout
	CDS_CORE_GDS=$@ magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/cds_core.tcl > build/layout/cds_core.log 2>&1 || (cat build/layout/cds_core.log; exit 1)
	@grep "^cds_core:" build/layout/cds_core.log
	@test -f $@ || (echo "magic wrote no $@"; exit 1)

# Draw the core's PNG for the documents, with the Python that has klayout
layout-png: $(CORE_GDS)
	$${PYTHON_EXE:-python3} doc/plot_layout.py $(CORE_GDS) doc/cds_core_layout.png

# Run the logic bench and the reset test in Icarus
logic-bench:
	$(PYTHON) -m yarix.bench_logic

# Run the measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Run the whole channel at one corner and print its figures
channel: logic layout
	signoff sim $(CONFIG) channel --corner $(CORNER)

# Run any bench at one corner: make sim BENCH=linearity CORNER=slow
sim: logic layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the trim search with a port gain difference of +2%, -2% and +6% at tt
trim-range: logic layout
	signoff sim signoff/trim/trim.toml trim_range --corner a_plus_2,a_minus_2,a_plus_6 --samples 0 -j 2

# Run every bench once at the crossings of the supply, temperature and passives
crossings: logic layout
	signoff sim signoff/crossings/crossings.toml linearity settling noise stability channel \
		--corner slow,ff_hot_low_supply,ss_cold_rc_low,ff_hot_rc_high --samples 0 -j 2

# Sweep both ports past the knee at the three corners, for the datasheet
knee: logic layout
	signoff sim signoff/datasheet/datasheet.toml knee --corner tt,slow,fast --samples 0 -j 3

# Take the controller through the OpenROAD flow in build/flow and print its figures
flow:
	$(PYTHON) flow/run_flow.py

# Run the whole sign-off, the channel and then the drawn core
signoff: logic layout
	signoff run $(CONFIG)
	signoff run signoff/core.toml

clean:
	rm -rf build
