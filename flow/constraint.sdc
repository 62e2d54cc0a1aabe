# =============================================================================
# constraint.sdc  32 MHz sweep clock with a 5% derate
# =============================================================================

current_design sweep_logic

# ---------------------------------------------------------------- clock
create_clock -name clk -period 31.25 [get_ports clk]

# ---------------------------------------------------------------- ports
# RST_N and CMP are asynchronous to the clock and enter through the two-stage
# synchronisers, so they are not timed.
set_false_path -from [get_ports {rst_n cmp}]

# The outputs get a fifth of the period outside the block, as in the flow's
# own examples.
set_output_delay 6.25 -clock clk [get_ports {code[*] done miss}]

# ---------------------------------------------------------------- derate
# The derate is set here, so it applies wherever the flow times. Each step
# loads the constraints the step before wrote, and write_sdc keeps the derate,
# so repair, the clock tree and the final report all see it. run.py checks
# the copy that the final report loads.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
