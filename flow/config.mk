flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))
liberty_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wisrep_bist
export DESIGN_NICKNAME = wisrep_bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/wisrep_bist.sv)
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# the stock flow reads the period from the SDC in ns but hands it to abc as ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
# the resizer's own pick for port buffers on this kit is the delay buffer clkdlybuf4s18_1
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export USE_FILL = 1

# repair at both Liberty corners that sign-off times
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The port budgets need the built tree, so the SDC is read again after CTS and timing
# is repaired there instead. SDC_FILE is unset by then, hence a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export WISREP_SDC = $(SDC_FILE)

export OR_SEED = 1
export NUM_CORES ?= 2
