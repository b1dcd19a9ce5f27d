# Gostrel build, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC_VVP := build/gostrel_logic.vvp
RTL := rtl/gostrel_logic.sv rtl/gostrel_logic_cosim.sv

.PHONY: all logic flow cdac layout ccca-extracted layout-plot test signoff check demo full-scale accuracy mismatch crossed-corners lint clean

all: logic flow cdac layout ccca-extracted

# Logic for co-simulation
logic: $(LOGIC_VVP)

$(LOGIC_VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s gostrel_logic_cosim -o $@ $(RTL)

lint: $(RTL)
	verilator --lint-only -Wall $(RTL) --top-module gostrel_logic_cosim

# Logic through the stock OpenROAD flow, with its idle power for the wake bench
LOGIC_POWER := build/flow/logic_power.txt

flow: $(LOGIC_POWER)

$(LOGIC_POWER): rtl/gostrel_logic.sv $(wildcard flow/*) scripts/flow.tcl
	tclsh scripts/flow.tcl --cores $$(nproc) --power $@ build/flow

# CDAC netlist, generated and committed
cdac: spice/gostrel_cdac.spice

spice/gostrel_cdac.spice: scripts/gen_cdac.tcl
	tclsh scripts/gen_cdac.tcl

# CCCA layout, drawn by Magic from the kit's device generators
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CCCA_GDS := build/layout/gostrel_ccca.gds

layout: $(CCCA_GDS)

$(CCCA_GDS): layout/gostrel_ccca.tcl
	rm -rf build/layout
	mkdir -p build/layout/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gostrel_ccca.tcl </dev/null >build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q "^layout done" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	@grep "^layout" build/layout/magic.log

# CCCA netlist with the layout's capacitance, for the channel's benches
CCCA_EXTRACTED := build/extracted/gostrel_ccca_named.spice

ccca-extracted: $(CCCA_EXTRACTED)

$(CCCA_EXTRACTED): $(CCCA_GDS) spice/gostrel_ccca.spice scripts/ccca_extracted.tcl signoff/ccca.toml
	signoff extract signoff/ccca.toml gostrel_ccca
	tclsh scripts/ccca_extracted.tcl spice/gostrel_ccca.spice build/extracted/gostrel_ccca.spice $@

# Layout plot for the documentation, generated and committed
layout-plot: doc/ccca_layout.png

doc/ccca_layout.png: $(CCCA_GDS) layout/plot_ccca.py
	$${PYTHON_EXE:-python3} layout/plot_ccca.py $(CCCA_GDS) $@

# Tests of the project's own measurements
test:
	$(PYTHON) -m pytest -q tests

# Sign-off, every configuration in signoff/
# Start twice as many runs as there are cores. Sign-off starts the benches in the order
# of their rows, and with half again as many the three mismatch samples of wake
# waited 23 minutes behind the block benches and then ran alone at the end.
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) * 2 )))

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff run -j $(SIGNOFF_JOBS) $$config"; \
	    signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; exit $$status

check: all lint test signoff

# Whole channel at tt, with its figures
demo: all
	signoff sim signoff/gostrel.toml function --corner tt
	signoff sim signoff/gostrel.toml wake --corner tt

# Whole channel from -FS to +FS in eight levels, then at -FS, +FS and code 1.125,
# too long for CI
# Code 1.125 follows +FS, because a step from -FS clips the bridge for two frames.
full-scale: all
	tclsh scripts/variant.tcl full_scale benches/full_scale.sp \
	    "python3 measure/function_post.py --record-name full_scale.txt --gain-level none --ccca" tt
	tclsh scripts/variant.tcl function_full_scale benches/function.sp \
	    "python3 measure/function_post.py --gain-level none" tt \
	    level1_coarse=0 level2_coarse=32 level3_coarse=32 level3_fine=32

# Held +0.5 FS with the decks' options and at ngspice's default tolerances
accuracy: all
	signoff sim signoff/gostrel.toml hold --corner tt
	tclsh scripts/variant.tcl hold_reference benches/hold.sp \
	    "python3 measure/function_post.py --record-name hold.txt" tt -default-tolerances

# Block benches under mismatch, 30 fixed-seed samples, too long for CI
# Every sweep runs, and the target fails if any of them had a failing sample.
mismatch: all
	status=0; \
	tclsh scripts/mismatch.tcl || status=1; \
	tclsh scripts/mismatch.tcl --corner ss_cold --bench ccca_offset || status=1; \
	tclsh scripts/mismatch.tcl --corner ss_hot --bench ccca_swing || status=1; \
	exit $$status

# Block benches at the crossed corners, too long for CI
crossed-corners: all
	tclsh scripts/crossed_corners.tcl

clean:
	rm -rf build
