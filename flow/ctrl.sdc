# tk_ctrl constraints

current_design tk_ctrl

# cmp clocks the ready register. It is held low while asleep and rises once a wake, at least 9.9 ns
# after en (wake bench, ff_0c, code 0, CI run of 8e2cc06), so a 5 ns period is faster than cmp runs.
set period 5.0
create_clock -name cmp -period $period [get_ports cmp]
set_clock_uncertainty -setup 0.1 [get_clocks cmp]
set_clock_uncertainty -hold 0.05 [get_clocks cmp]
set_clock_transition 0.2 [get_clocks cmp]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: a minimum hd driver, and the gates each output drives as its load; bias_en takes the pair's
# sleep switches and the bank's bias devices, about 35 fF of gate
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_load 0.05 [get_ports bias_en]

# en comes from the radio's controller and is timed against cmp with 20 % of the period either side
set_input_delay [expr {0.2 * $period}] -clock cmp [get_ports en]
set_output_delay [expr {0.2 * $period}] -clock cmp [all_outputs]
