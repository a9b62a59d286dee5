XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CORE := build/layout/sense_amp.gds build/layout/replica_column.gds
# one job per core, but no more than the available memory holds at 3.8 GB per macro-level ngspice run
SIGNOFF_JOBS ?= $(shell awk -v cores=$$(nproc) '/^MemAvailable:/ { jobs = int($$2 / (3.8 * 1024 * 1024)); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)
STEP_CORNER ?= tt
REPLICA_CORNER ?= tt

.PHONY: all deps netlist sim-pattern test signoff check-predecoder-swap step-check trim-threshold layout-core \
	supply-breakdown crossings replica-codes mismatch-replica register-timing bist bist-synth flow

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

sim-pattern: deps netlist $(LAYOUT_CORE)
	signoff sim signoff/wisrep.toml pattern --corner tt

test: deps netlist
	$(PYTHON) -m pytest -q tests

signoff: deps netlist $(LAYOUT_CORE)
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

# a copy of the macro with two predecoder outputs exchanged must fail the pattern
check-predecoder-swap: netlist $(LAYOUT_CORE)
	tools/predecoder_swap.sh

# the pattern's first 40 cycles at each trial step setting against a 20 ps reference, the runs side by side
step-check: deps netlist $(LAYOUT_CORE)
	$(PYTHON) -m wisrep_bench.step_control --corner $(STEP_CORNER)

# trim bench on copies with the latch threshold of bit 15 shifted (TRIM_CASES=ss:mid runs one case)
trim-threshold: netlist $(LAYOUT_CORE)
	tools/trim_threshold.sh $(TRIM_CASES)

# core layout: magic returns 0 after a script error, so it reads no console and both outputs are checked
$(LAYOUT_CORE) &: layout/core.tcl
	@mkdir -p build/layout
	rm -f $(LAYOUT_CORE)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	@for gds in $(LAYOUT_CORE); do test -s $$gds || { echo "magic wrote no $$gds"; exit 1; }; done

layout-core: netlist $(LAYOUT_CORE)
	signoff extract signoff/sense_amp.toml
	signoff extract signoff/replica_column.toml
	signoff sim signoff/sense_amp.toml resolve --corner tt
	signoff sim signoff/replica_column.toml discharge --corner tt

# supply charge by block over alternating writes and reads, one whole-macro run at tt
supply-breakdown: deps netlist $(LAYOUT_CORE)
	nice -n 10 $(PYTHON) -m wisrep_bench.supply --corner tt

# the replica bench at all eight codes, which CI runs at codes 0 and 4 alone
replica-codes:
	tools/replica_codes.sh $(REPLICA_CORNER)

# each block's shortest bench at the crossings of the supply, temperature and MIM ranges, outside CI
crossings: deps netlist $(LAYOUT_CORE)
	signoff run -j $(SIGNOFF_JOBS) tools/crossings.toml

# replica bench at code 4 with 20 fixed-seed mismatch samples at tt, one run at a time, outside CI
mismatch-replica: deps netlist $(LAYOUT_CORE)
	@mkdir -p build/mismatch_replica
	sed 's/^foreach c 0 4$$/foreach c 4/' benches/replica.sp > build/mismatch_replica/replica.sp
	@grep -qx 'foreach c 4' build/mismatch_replica/replica.sp || { echo "benches/replica.sp has no loop over codes 0 and 4"; exit 1; }
	nice -n 10 signoff sim -j 1 tools/mismatch_replica.toml replica --corner tt --out build/mismatch_replica/run; \
	status=$$?; \
	$(PYTHON) -m wisrep_bench.mismatch_replica build/mismatch_replica/run/spec/replica > build/mismatch_replica/summary.txt || status=1; \
	cat build/mismatch_replica/summary.txt; \
	exit $$status

# setup and hold of the input registers at the five corners, outside CI, for the datasheet
register-timing: deps netlist
	@for corner in tt ss ff sf fs; do \
	  nice -n 10 signoff sim -j 1 tools/datasheet.toml register_timing --corner $$corner --out build/register_timing/$$corner || exit 1; \
	done

# self-test bench in Icarus, which must end with no failed check and no unknown output
bist:
	tools/bist_bench.sh
	@grep -qx 'failures = 0' build/bist/bist.log && grep -qx 'unknown_outputs = 0' build/bist/bist.log \
		|| { echo "the self-test bench failed"; exit 1; }

# the self-test through generic synthesis, which must infer no latch and warn of nothing
bist-synth:
	@mkdir -p build/bist
	yosys -l build/bist/synth.log -q -p 'read_slang rtl/wisrep_bist.sv; synth -top wisrep_bist; stat'
	@! grep -q '^Warning:' build/bist/synth.log || { echo "yosys warned, see build/bist/synth.log"; exit 1; }
	@! grep -qE '[$$]_DLATCH|[Ll]atch inferred' build/bist/synth.log || { echo "yosys inferred a latch"; exit 1; }
	@grep -E '^ +[0-9]+ cells$$' build/bist/synth.log | tail -1

# the self-test through the stock OpenROAD flow into build/flow, timed at the slow and fast corners
flow:
	$(PYTHON) tools/flow.py
