# ---------------------------------------------------------------- trim_sar.sdc
# Channel clock and port budgets of trim_sar

current_design trim_sar

# ---------------------------------------------------------------- clock

set period 19531.25
create_clock -name clk -period $period [get_ports clk]

# ---------------------------------------------------------------- environment

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- inputs

# The comparator decides after the falling edge of clk and holds bit until the
# next falling edge, so bit_in settles about 300 ns after the falling edge.
set_input_delay [expr {$period / 2 + 300}] -clock clk [get_ports bit_in]

# reset is released by the bias start-up, asynchronously to clk, so its release
# is not timed. The first edge after the release changes timer[0] alone, so a
# release inside the recovery window can only add one cycle to the first hold.
set_false_path -from [get_ports reset]

# ---------------------------------------------------------------- outputs

# The outputs must be settled by the falling edge, where phi2 starts the
# charge transfer through the trim array.
set_output_delay [expr {$period / 2}] -clock clk [all_outputs]
