XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3
# a macro-level ngspice run holds about 3 GB, so six at once fit in 24 GB
SIGNOFF_JOBS ?= 6

.PHONY: all deps netlist sim-pattern test signoff check-predecoder-swap

all: netlist

netlist: $(NETLISTS)

deps:
	@$(PYTHON) -c 'import numpy, scipy, pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy scipy pytest

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "no subcircuit $* in $@"; exit 1; }

benches/pattern.sp: wisrep_bench/pattern.py wisrep_bench/stimulus.py
	$(PYTHON) -m wisrep_bench.pattern > $@

sim-pattern: deps netlist
	signoff sim signoff/wisrep.toml pattern --corner tt

test: deps netlist
	$(PYTHON) -m pytest -q tests

signoff: deps netlist
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

# a copy of the macro with two predecoder outputs exchanged must fail the pattern
check-predecoder-swap: netlist
	tools/predecoder_swap.sh
