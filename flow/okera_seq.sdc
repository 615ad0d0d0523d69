# ----------------------------------------------------------------------------
# okera_seq.sdc  timing constraints of the conversion sequencer
# ----------------------------------------------------------------------------
current_design okera_seq

# ---------------------------------------------------------------- clock
set period      1000.0
set half        [expr {$period / 2}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- environment
# Each output drives one switch driver (tgate inverter) through about 150 um of met1/met2.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.03 [all_outputs]
set_max_transition 1.0 [current_design]
set_max_fanout     12  [current_design]

# ---------------------------------------------------------------- comparator decisions
# cmp_hi and cmp_lo follow the strobe at R_3k: 2 ns of strobe delay in the comparator cell, a
# decision within 20 ns, doubled for margin. They are registered at the falling edge.
set cmp_in [get_ports {cmp_hi cmp_lo}]
set_input_delay -max 44.0 -clock clk $cmp_in
set_input_delay -min  2.0 -clock clk $cmp_in

# ---------------------------------------------------------------- asynchronous inputs
# start passes a two-flop synchroniser and rst_n clears the reset synchroniser, so neither has
# a clock relation. Each keeps a bound on its wire to the first flop, and no hold check.
set async_in [get_ports {start rst_n}]
set_input_delay 0.0 -clock clk $async_in
set_max_delay 20.0 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# ---------------------------------------------------------------- outputs
# Enables change at both clock edges, and the analog expects each one within 20 ns of its
# edge, so the output delay is given against both edges. -min 0 keeps every output from
# changing ahead of its edge.
set out_budget 20.0
set_output_delay -max [expr {$half - $out_budget}] -clock clk [all_outputs]
set_output_delay -max [expr {$half - $out_budget}] -clock clk -clock_fall -add_delay [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk -clock_fall -add_delay [all_outputs]
