# ==============================================================================
# constraint.sdc  timing constraints of burca_logic
# ==============================================================================

current_design burca_logic

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# The DAC takes a new code at 1 MHz at most, but the clock is constrained at
# 100 MHz so that the code can come straight from a register on the SoC bus clock.
set period 10.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Drive, load and derate
# ------------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Outputs drive the gates of the steering drivers and their route (about 20 fF).
set_load 0.020 $outputs

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

# Port delays count from the mean clock arrival at the flops once the tree is
# built, because the register that sends the code sits on the same SoC clock.
# Counted from the clk pin, the whole tree latency would count against hold.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The SoC must release rst_n from a synchroniser on clk, so the reset is timed
# like the code (recovery and removal) rather than cut.
set_input_delay  {*}$outside -max [expr {0.3 * $period}] $inputs
set_input_delay  {*}$outside -min 0.0                    $inputs
set_output_delay {*}$outside -max [expr {0.3 * $period}] $outputs
set_output_delay {*}$outside -min 0.0                    $outputs
