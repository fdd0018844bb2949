# ------------------------------------------------------------------------
# constraint.sdc    8 MHz reference clock of tune_ctrl
# ------------------------------------------------------------------------
current_design tune_ctrl

# ---------------------------------------------------------------- clock
set period_ns 125.0
create_clock -name clk_ref -period $period_ns [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk_ref]

# ---------------------------------------------------------------- ports
# pd, bias_ok and retune are asynchronous and comp changes at any time in
# the charge phase. They are still timed with a fifth of the period as input
# delay, so that the paths into the synchronisers stay short.
set_input_delay  [expr {0.2 * $period_ns}] -clock clk_ref [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $period_ns}] -clock clk_ref [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
