# Controller constraints

set period 125.0

# board clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# propagate clocks once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports cmp]
set_load 0.01 [all_outputs]

# comparator strobe
# clk_cmp = compare & !clk is timed as data from the clock port. Both of its
# edges follow a clk edge through the gate within 2 ns. The enable compare
# must be settled at the pin before the falling edge opens the gate.
set_max_delay 2.0 -from [get_ports clk] -to [get_ports clk_cmp]
set_output_delay -clock clk -clock_fall -max 0.0 [get_ports clk_cmp]

# Drop the strobe's hold check: the clock and the enable meet in the gate, so
# a check at the pin can't order them. compare changes a clock-to-output delay
# after the rising edge that has already forced the strobe low.
set_false_path -hold -to [get_ports clk_cmp]

# decision from the latch
# The latch decides within 30 ns of the strobe, which rises within 2 ns of
# clk's falling edge; 1 ns more covers the core's kit buffers on clk_cmp and
# cmp. Its set-reset stage holds the decision through reset, so cmp moves only
# after a strobe.
set_input_delay -clock clk -clock_fall -max 33.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# asynchronous board inputs
# pd and rst_n change at no set time against clk, so their delays are zero
# and the bound below falls wholly on the wires inside. pd meets the
# synchroniser and the pd_a gate; rst_n only the registers' asynchronous
# resets, and the idle state equals the reset state, so a release split
# across two edges is harmless.
set_input_delay -clock clk 0.0 [get_ports {pd rst_n}]

# Bound the asynchronous inputs without a clock relation, and drop their hold
# and removal checks, which mean nothing for a signal with no set time.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]

# analog outputs
# Each crosses a kit buffer and about 100 um of wire to its analog block;
# 5 ns covers both, far ahead of the strobe half a period later.
set analog_outputs [get_ports {dp[*] dn[*] track track_b preset preset_b mid_reset mid_reset_b pd_a}]
set_output_delay -clock clk -max 5.0 $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

# result to the chip's logic, which keeps 40 % of the period
set logic_outputs [get_ports {code[*] valid}]
set_output_delay -clock clk -max [expr {0.4 * $period}] $logic_outputs
set_output_delay -clock clk -min 0.0 $logic_outputs
