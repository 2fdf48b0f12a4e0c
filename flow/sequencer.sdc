current_design sequencer

# CLOCK
create_clock -name clk -period 20 [get_ports clk]

# LATCH GATE
# act_open closes the activation latches on a rising clk edge. It is timed as an inverted copy of clk
# from the flip-flop's output, so that the latches' hold is checked against that rising edge. The
# clock is declared only once the tree is built, because TritonCTS crashes on a generated clock at
# a flip-flop's output.
if {[info exists ::clock_tree_built]} {
  create_generated_clock -name act_gate -source [get_ports clk] -divide_by 1 -invert \
    [get_pins -hierarchical {act_open*/Q}]
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set inputs [get_ports {rst_n start cmp act[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]
set_load 0.016 [get_ports {act_held[*]}]

# PORT DELAYS
# Budgets count from the clock tree's mean arrival once the tree is built (ORFS re-sources this file after CTS).
# rst_n and start come from bench pins launched on the rising edge, and take 4 ns of the period. cmp is the
# comparator's latch, 1.3 ns after the rising edge at ss_n40C_1v62, and is sampled on the falling edge.
# act may change from 3 ns after the rising edge that starts integration, by when the latches have
# closed at every corner without hold buffers.
# The outputs drive the integrator's switches and the code pins, and get 4 ns outside.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max 4.0 [get_ports {rst_n start act[*]}]
set_input_delay {*}$outside -min 0.5 [get_ports {rst_n start}]
set_input_delay {*}$outside -min 3.0 [get_ports {act[*]}]
set_input_delay {*}$outside -max 2.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.5 [get_ports cmp]
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
