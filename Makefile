# Yarix

SHELL := /bin/bash
CONFIG := signoff/yarix.toml
PYTHON ?= python3
CORNER ?= tt

LOGIC_SOURCES := logic/ctrl_cosim.v logic/ctrl.sv
COSIM := build/logic/ctrl_cosim.so

.PHONY: all logic test channel sim trim-range crossings signoff clean

all: logic

# Build the controller for d_cosim
logic: $(COSIM)

$(COSIM): $(LOGIC_SOURCES)
	@mkdir -p build/logic
	@echo "vlnggen: building $@"
	cd build/logic && rm -rf ctrl_cosim_obj_dir && \
		ngspice vlnggen $(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f $@ || (cat build/logic/vlnggen.log; echo "vlnggen wrote no $@"; exit 1)

# Run the measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Run the whole channel at one corner and print its figures
channel: logic
	signoff sim $(CONFIG) channel --corner $(CORNER)

# Run any bench at one corner: make sim BENCH=linearity CORNER=slow
sim: logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the trim search with a port gain difference of +2%, -2% and +6% at tt
trim-range: logic
	signoff sim signoff/trim/trim.toml trim_range --corner a_plus_2,a_minus_2,a_plus_6 --samples 0 -j 2

# Run every bench once at the crossings of the supply, temperature and passives
crossings: logic
	signoff sim signoff/crossings/crossings.toml linearity settling noise stability channel \
		--corner slow,ff_hot_low_supply,ss_cold_rc_low,ff_hot_rc_high --samples 0 -j 2

# Run the whole sign-off
signoff: logic
	signoff run $(CONFIG)

clean:
	rm -rf build
