# ============================================================================
# costif_cal.sdc  Clock, derate and ports of the calibration logic
# ============================================================================

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock and derate
# ----------------------------------------------------------------------------
set period      38.46
set io_budget   [expr {0.25 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------
set inputs  [get_ports {rst_n start target[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load         0.02 $outputs

# ----------------------------------------------------------------------------
# Synchronous ports
# ----------------------------------------------------------------------------
# The controller that drives start, target and the reset's release, and the
# switches of the timer and banks that take the code and phases, run on the
# same 26 MHz clock. A quarter of the period is left outside each port, with
# no outside delay on the hold side, and delays count from the mean clock
# arrival at the registers once the tree is built.
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max $io_budget $inputs
set_input_delay  {*}$outside -min 0          $inputs
set_output_delay {*}$outside -max $io_budget $outputs
set_output_delay {*}$outside -min 0          $outputs

# ----------------------------------------------------------------------------
# Asynchronous comparator input
# ----------------------------------------------------------------------------
# timer_cross comes from the timer's comparator at any time and enters the
# logic's two-flop synchroniser. Its path to the first stage is bounded at a
# quarter period, so that the crossing's latency stays near the two periods
# that the count subtracts, and no hold check applies to it.
set_max_delay $io_budget -ignore_clock_latency -from [get_ports timer_cross]
set_false_path -hold -from [get_ports timer_cross]
