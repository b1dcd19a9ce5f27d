# Gostrel build, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC_VVP := build/gostrel_logic.vvp
RTL := rtl/gostrel_logic.sv rtl/gostrel_logic_cosim.sv

.PHONY: all logic cdac test signoff check demo full-scale accuracy mismatch crossed-corners lint clean

all: logic cdac

# Logic for co-simulation
logic: $(LOGIC_VVP)

$(LOGIC_VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s gostrel_logic_cosim -o $@ $(RTL)

lint: $(RTL)
	verilator --lint-only -Wall $(RTL) --top-module gostrel_logic_cosim

# CDAC netlist, generated and committed
cdac: spice/gostrel_cdac.spice

spice/gostrel_cdac.spice: scripts/gen_cdac.tcl
	tclsh scripts/gen_cdac.tcl

# Tests of the project's own measurements
test:
	$(PYTHON) -m pytest -q tests

# Sign-off, every configuration in signoff/
signoff: all
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

check: all lint test signoff

# Whole channel at tt, with its figures
demo: all
	signoff sim signoff/gostrel.toml function --corner tt
	signoff sim signoff/gostrel.toml wake --corner tt

# Whole channel at +FS, -FS and code 1.125, too long for CI
full-scale: all
	tclsh scripts/variant.tcl function_full_scale benches/function.sp \
	    "python3 measure/function_post.py --gain-level none" tt \
	    level1_coarse=32 level2_coarse=0 level3_coarse=32 level3_fine=32

# Held +0.5 FS with the decks' options and at ngspice's default tolerances
accuracy: all
	signoff sim signoff/gostrel.toml hold --corner tt
	tclsh scripts/variant.tcl hold_reference benches/hold.sp \
	    "python3 measure/function_post.py --record-name hold.txt" tt -default-tolerances

# Block benches under mismatch, 30 fixed-seed samples, too long for CI
mismatch: all
	tclsh scripts/mismatch.tcl

# Block benches at the crossed corners, too long for CI
crossed-corners: all
	tclsh scripts/crossed_corners.tcl

clean:
	rm -rf build
