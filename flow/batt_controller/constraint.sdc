# ------------------------------------------------------------------------------
# constraint.sdc    interface timing of batt_controller
# ------------------------------------------------------------------------------

current_design batt_controller

set clk_period        5.0

# core port, at the core pins against the rising CLK edge
set core_setup        0.5
set core_hold         0.3
set dout_late         4.0
set dout_early        0.8

# User port, launched on the falling edge. The user is given 1.0 ns to reach
# the pins, which leaves 1.0 ns for the multiplexer ahead of the core setup.
set user_late         1.0
set user_early        0.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

set user_inputs  [get_ports {user_en user_we user_addr[*] user_din[*]}]
set core_outputs [get_ports {core_rst core_en core_we core_addr[*] core_din[*] core_code[*]}]
set cal_outputs  [get_ports {cal_done cal_pass cal_code[*]}]

# ------------------------------------------------------------------------------
# Core port
# ------------------------------------------------------------------------------

# The core samples its inputs on the rising edge, half a cycle after the
# controller launches them.
set_output_delay -clock clk -max $core_setup           $core_outputs
set_output_delay -clock clk -min [expr {-$core_hold}] $core_outputs

# DOUT changes only while SAE is high. At ff and code 0 that is about 1.0 ns
# after the CLK pin (the code-3 access of 1.32 ns less three steps), so 0.8 ns
# is taken as its earliest change.
set_input_delay -clock clk -max $dout_late  [get_ports {core_dout[*]}]
set_input_delay -clock clk -min $dout_early [get_ports {core_dout[*]}]

# ------------------------------------------------------------------------------
# User port
# ------------------------------------------------------------------------------

set_input_delay  -clock clk -clock_fall -max $user_late  $user_inputs
set_input_delay  -clock clk -clock_fall -min $user_early $user_inputs

# The calibration outputs are sampled by the user like the core pins.
set_output_delay -clock clk -max $core_setup           $cal_outputs
set_output_delay -clock clk -min [expr {-$core_hold}] $cal_outputs

# RST_N is asynchronous. It is given a falling-edge launch so that recovery
# and removal at the synchronizer are timed. A release at any other time is
# resolved by the two flops.
set_input_delay  -clock clk -clock_fall -max $user_late  [get_ports rst_n]
set_input_delay  -clock clk -clock_fall -min $user_early [get_ports rst_n]

# ------------------------------------------------------------------------------
# Drive, load and derate
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
