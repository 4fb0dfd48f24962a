# Sequencer constraints

# Clock
set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load at the edge of the block
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# Count port budgets from the mean clock arrival at the registers
# The host's registers sit behind a clock tree like this one, so its edge is taken at the mean
# arrival here rather than at the clk port.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Host inputs
# code comes from a host register on the same clk in the vccd domain. The host may decode it, so a
# fifth of the period is left to it, and the register's fastest clock-to-output sets the minimum.
set code_inputs [get_ports {code[*]}]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $code_inputs
set_input_delay {*}$outside -min 0.2 $code_inputs

# Outputs
# ready goes to a host flop on clk, and en and sw to the level shifters and switch drivers, which
# must have settled well before the next edge. Each gets a fifth of the period outside the block.
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Asynchronous resets
# pd and por are released at any time. sync takes the release, and every other flop holds D at its reset
# value for the first edges after it (en is still low), so a recovery or removal miss changes no
# state. The reset net is therefore not timed against clk, but its spread is kept within 10 ns.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {pd por}]
set_false_path -hold -from [get_ports {pd por}]

# Power-on reset and regulation flag
# por is released like pd, and the fall of pd also clocks the flop that marks a power-up; that
# flop is read only after the synchroniser's two edges. flag is an analog level that only the
# first flop of a two-flop synchroniser takes, so it is not timed against clk.
set_false_path -from [get_ports flag]
