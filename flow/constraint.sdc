current_design wisrep_bist

set period 20.0
create_clock -name clk -period $period [get_ports clk]

set macro_inputs [get_ports {csb web addr[*] din[*] trim[*]}]
set macro_outputs [get_ports {dout[*]}]
set pin_inputs [get_ports {rst_n test_mode start trim_in[*] trim_load soc_trim[*] soc_trim_load csb_i web_i addr_i[*] din_i[*]}]
set pin_outputs [get_ports {done fail}]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_transition 1.5 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# budgets count from the mean clock arrival at the registers, which stands for the
# macro's CLK pin on the same clock (before the tree is built, the clock itself)
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# macro interface
# the register_timing bench gives at most -0.16 ns of setup and 0.39 ns of hold at the
# macro pins over the five corners, so 1.0 and 0.5 ns keep a margin on both
set_output_delay {*}$outside -max 1.0 $macro_inputs
set_output_delay {*}$outside -min -0.5 $macro_inputs
# DOUT settles within the 5.0 ns read access and is taken to change right at CLK
set_input_delay {*}$outside -max 5.0 $macro_outputs
set_input_delay {*}$outside -min 0.0 $macro_outputs

# tester and SoC pins, 30% of the period each way
set_input_delay {*}$outside -max [expr {0.3 * $period}] $pin_inputs
set_input_delay {*}$outside -min 0.0 $pin_inputs
set_output_delay {*}$outside -max [expr {0.3 * $period}] $pin_outputs
set_output_delay {*}$outside -min 0.0 $pin_outputs
