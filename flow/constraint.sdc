# ============================================================================
# constraint.sdc: timing constraints of the converter logic
# ============================================================================

current_design adc_digital

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 50.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition         0.2  [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set falling_inputs [get_ports {s1a s1b s3a s3b f1 f2 f3}]
set rising_inputs  [get_ports {s2a s2b s4a s4b}]
set static_inputs  [get_ports {cal_skip trim_in[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Stages 1 and 3 and the flash latch just after the falling edge and stages 2
# and 4 just after the rising edge; their SR latches hold 3.5 ns later. 5 ns
# leaves room for the wires from the analog core.
set_input_delay  5.0  -clock clk -clock_fall $falling_inputs
set_input_delay  5.0  -clock clk $rising_inputs
set_input_delay  10.0 -clock clk $static_inputs
set_output_delay 10.0 -clock clk [all_outputs]

# The reset is released at any time and passes the two-register synchroniser,
# so only a bound on its wire delay is kept and its hold check is dropped.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
