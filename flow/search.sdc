# tk_search constraints

current_design tk_search

# ref_clk, the radio's 32 MHz crystal clock
set ref_period 31.25
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# q1 is LO/4: at its fastest, f(0) at ff is 2.77 GHz (datasheet, Frequency of every code). It is
# also the count's second bit, so the clock is defined at the first ripple stage's clock pins and
# the port stays a data input: a clock on the port would make its readers clock nets, which the
# clock tree delays and the resizer leaves unrepaired.
set q1_period 1.44
create_clock -name q1 -period $q1_period [get_pins {divide_q2*/CLK copy_q2_n*/CLK}]

# two ripple stages divide q1 further, the first on q1's rise; the watchdog and the counter run
# on the last
create_generated_clock -name q2 -source [get_pins divide_q2*/CLK] -edges {1 3 5} [get_pins divide_q2*/Q]
create_generated_clock -name q3 -source [get_pins divide_q2*/Q] -edges {2 4 6} [get_pins divide_q3*/Q]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.2 [all_clocks]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: a minimum hd driver; the bank's switch gates and the prescaler's inputs as loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_load 0.03 [get_ports {code[*]}]

# The count is read on a ref_clk rise half a period after the gate shut, once the divider's ripple
# has stopped (about 3 ns at the slow corner), so the paths from the divider to ref_clk's registers
# have 12 ns; q0 and q1 are the divider's first bits. A loss of ref_clk reaches the outputs once a search,
# with no ref_clk edge to meet.
set_input_delay 0.3 -clock q1 [get_ports {q0 q1}]
set_max_delay 12.0 -from [get_clocks {q1 q2 q3}] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks {q1 q2 q3}] -to [get_clocks ref_clk]
set_false_path -from [get_clocks {q1 q2 q3}] -to [all_outputs]

# ref_clk reaches the watchdog through a two-stage synchroniser alone, and the divider's clear
# changes only while the gate is shut
set_false_path -from [get_clocks ref_clk] -to [get_clocks {q1 q2 q3}]

# en and search start a search: the clears they release leave only a tick count or a toggle to
# disagree on the first edge after a wake, which the search tolerates. en also clocks the two wake
# registers that sample search; it is left without a clock here, because a clock on en would make
# its clears and the logic they feed clock nets for the clock tree.
set_false_path -from [get_ports {en search rst_n}] -to [get_clocks {ref_clk q1 q2 q3}]

# flag is synchronised on ref_clk's fall; the pins are static
set_false_path -from [get_ports {flag code_pin[*]}]

# outputs go to the bank, tk_ctrl and tk_prescale, timed against ref_clk
set_output_delay [expr {0.2 * $ref_period}] -clock ref_clk [all_outputs]
