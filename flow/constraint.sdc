# xo_trim timing constraints

# Clocks
create_clock -name ref_clk -period 20 [get_ports ref_clk]
create_clock -name xtal_clk -period 40 [get_ports xtal_clk]

# Add clock uncertainty
# The crystal clock's duty of 45 to 55 % moves its falling edge by up to 2 ns, so its setup
# uncertainty is 2 ns to cover any half-cycle path. That also covers the crystal running up to
# 0.1 % above 25 MHz.
set_clock_uncertainty -setup 0.2 [get_clocks ref_clk]
set_clock_uncertainty -setup 2.0 [get_clocks xtal_clk]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Port groups
set tester_inputs [get_ports {start target[*]}]
set tester_outputs [get_ports {busy done count[*] count_valid}]

# Drivers and loads
# Each trim bit drives one switch gate in each bank, 2.7 * 2^bit um of width together. SEL0
# drives 283 um (both banks' coarse switches and xo_boost's finger switch) and SEL1 579 um.
# Gates are taken at 2 fF/um with 10 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 $tester_outputs
for {set bit 0} {$bit < 7} {incr bit} {
  set_load [expr {0.010 + 2.7 * (1 << $bit) * 0.002}] [get_ports "trim\[$bit\]"]
}
set_load [expr {0.010 + 283 * 0.002}] [get_ports "sel\[0\]"]
set_load [expr {0.010 + 579 * 0.002}] [get_ports "sel\[1\]"]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the ports against the mean clock arrival
# at_mean_arrival returns '-clock ref_clk' before the tree and adds the register nearest the
# mean arrival as -reference_pin once ::clock_tree_built is set.
source /opt/signoff/sdc.tcl
set ref_edge [at_mean_arrival ref_clk]

# Give the tester 30 % of the reference period on each side
set_input_delay {*}$ref_edge -max 6.0 $tester_inputs
set_input_delay {*}$ref_edge -min 0.0 $tester_inputs
set_output_delay {*}$ref_edge -max 6.0 $tester_outputs
set_output_delay {*}$ref_edge -min 0.0 $tester_outputs

# Give the banks half the reference period
# TRIM and SEL only change ahead of a settling wait, so the switches need not follow within a cycle.
set_output_delay {*}$ref_edge -max 10.0 [get_ports {trim[*] sel[*]}]
set_output_delay {*}$ref_edge -min 0.0 [get_ports {trim[*] sel[*]}]

# Bound the asynchronous reset
# rst_n has no phase relation to either clock. It is given ref_clk only so that its paths are
# timed, each kept within one reference period, and its removal is not timed.
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Bound the two crossings
# Only the request and window levels cross, each into a two-flop synchroniser. The clocks are
# asynchronous, so each crossing keeps a one-reference-period bound and no hold check.
set_max_delay 20 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks xtal_clk]
set_max_delay 20 -ignore_clock_latency -from [get_clocks xtal_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks xtal_clk]
set_false_path -hold -from [get_clocks xtal_clk] -to [get_clocks ref_clk]
