# ============================================================================
# constraint.sdc  timing constraints of rx_sequencer
# ============================================================================

# ---------------------------------------------------------------- clock
create_clock -name clk -period 20.000 [get_ports clk]
set_clock_uncertainty -setup 0.250 [get_clocks clk]
set_clock_uncertainty -hold  0.050 [get_clocks clk]

# The flow sources this file again after the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drivers and loads
# CLK, RX_EN and RST_N arrive from the probe's digital side over long routes.
# Each output drives the sky130_fd_sc_hd__buf_2 that feeds the analog switch
# gates. The route to it is taken as 200 um of met2, so the load is 1.8 fF of
# pin and 27 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [get_ports {rst_n rx_en}]
set_load 0.030 [all_outputs]

# ---------------------------------------------------------------- outputs
# The analog cells sample nothing, they only follow the levels. An output
# must settle within 4 ns of its CLK edge, so every step of the wake-up lands
# within a fifth of a cycle of its count.
set_output_delay -clock clk -max 16.000 [all_outputs]
set_output_delay -clock clk -min  0.000 [all_outputs]

# ---------------------------------------------------------------- asynchronous inputs
# RX_EN is sampled by a two-flop synchroniser, and RST_N is asserted at once
# and released through its own two-flop synchroniser. Neither has a timing
# relation to CLK. The zero input delay only gives the paths a launch clock,
# the 2 ns bound (a tenth of a cycle) replaces their setup and recovery
# checks, and they get no hold or removal check.
set_input_delay 0.000 -clock clk [get_ports {rx_en rst_n}]
set_max_delay 2.000 -ignore_clock_latency -from [get_ports {rx_en rst_n}]
set_false_path -hold -from [get_ports {rx_en rst_n}]
