current_design kisrail_ctrl

# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# INPUTS
# The pins are driven through 200 Ohm with 1 ns edges. The 200 Ohm into a few fF of gate adds
# picoseconds, so only the edge is modelled. Every input is given a fifth of the period, which
# also times the recovery and removal of both resets. por_n comes from the analog detector and
# is in fact asynchronous to CLK. A register that leaves reset a cycle late only delays a mode
# change by that cycle, because every register resets to the value that it holds while TM rests
# at 00.
set non_clock_inputs [all_inputs -no_clocks]
set_input_transition 1.0 [all_inputs]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $non_clock_inputs

# OUTPUTS
# Each output drives one level-shifter input, about 10 fF of gate, doubled for the wire. The
# shifters are not clocked, so a fifth of the period only bounds the clock-to-output delay.
set_load 0.02 [all_outputs]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
