current_design test_ctrl

# The tester timing is that of the frames at 25 MHz. Data changes on the
# falling edge of test_clk, test_csn falls a quarter period after a rising
# edge and rises three quarters of a period after the sixteenth, and it stays
# high for three and a half periods between frames.
set period 40.0
set frame_period [expr {20 * $period}]
set tester_skew 2.0

# clocks
create_clock -name test_clk -period $period -waveform [list 0 [expr {0.5 * $period}]] [get_ports test_clk]
create_clock -name test_csn -period $frame_period \
    -waveform [list [expr {0.75 * $period}] [expr {4.25 * $period}]] [get_ports test_csn]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The tester places test_csn against test_clk as loosely as its data, which
# only the paths between the two clocks see.
foreach {from to} {test_clk test_csn test_csn test_clk} {
    set_clock_uncertainty -from [get_clocks $from] -to [get_clocks $to] $tester_skew
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# test_csn has no input delay. Where it is data on test_clk registers, its
# paths start from the edges of its own clock, so they are timed against
# test_clk like every other crossing.
set inputs [get_ports {test_din test_rst_n en}]
set_input_delay -clock test_clk -clock_fall -max $tester_skew $inputs
set_input_delay -clock test_clk -clock_fall -min [expr {-$tester_skew}] $inputs

# selects settle within one period of the frame's end
set_output_delay -clock test_csn -max [expr {$frame_period - $period}] [all_outputs]
set_output_delay -clock test_csn -min 0.0 [all_outputs]
