# sibvref_tac constraints

source /opt/signoff/sdc.tcl

set period 20.0

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# The tester drives rst_n, cs_n and sdi 5 to 20% of a period after its clk edge, and a fifth of a period is left for the wires from tp_en and tp_sel into the macro.
set tester_inputs [get_ports {rst_n cs_n sdi}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.20 * $period}] $tester_inputs
set_input_delay {*}$outside -min [expr {0.05 * $period}] $tester_inputs
set_output_delay {*}$outside -max [expr {0.20 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
