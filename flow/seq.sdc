# seq: timing constraints for the kit's OpenROAD flow (flow/seq_flow.sh) and its slack read
# (flow/seq_sta.tcl). Read from the flow's synthesis on, and again after the clock tree is built.
current_design seq

# clk: 20 MHz from the chip, free running
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# drivers and loads: the chip's logic into the pins, lsup / lsdn inputs and wiring out of them
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]
set_max_transition 1.5 [current_design]

# 5 % derates on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en, hit_raw, awake and rst_n are asynchronous to clk (en from the chip's control, hit_raw and
# awake from the analog side through lsdn, rst_n from the chip's reset): each lands on a
# two-flop synchroniser, an asynchronous clear or the combinational hit path. They keep a bound
# of a fifth of the period from the pin and no hold check.
set async_in [get_ports {en hit_raw awake rst_n}]
set_input_delay 0.0 -clock clk $async_in
# asynchronous inputs: bounded, not timed against a clock edge
set_max_delay 10.0 -ignore_clock_latency -from $async_in
# asynchronous inputs: no hold check
set_false_path -hold -from $async_in

# pwr, fast, ready and hit go to lsup and the chip, which take them asynchronously; they are
# bounded from their registers (or from hit_raw) and have no hold check
set async_out [get_ports {pwr fast ready hit}]
set_output_delay 0.0 -clock clk $async_out
# outputs taken asynchronously: bounded, not timed against a clock edge
set_max_delay 10.0 -ignore_clock_latency -to $async_out
# outputs taken asynchronously: no hold check
set_false_path -hold -to $async_out

# armed: a latch opened by hit_raw (low), asynchronous by design; its data en_s, from a register,
# is bounded as the outputs are
set_max_delay 10.0 -ignore_clock_latency -to [get_pins armed*/D]
