# flow/constraint.sdc: trokel_seq in the OpenROAD flow (sky130hd).
#
# 4 MHz clock. WAKE is asynchronous and enters a two-flop synchroniser;
# RST_N is an asynchronous reset whose release changes no state flop (the
# next state is the reset state while the synchronised WAKE is low). Both are
# still given an input delay so that their paths are timed and repaired like
# any input. The outputs drive the analog blocks' enables through kit buffers.

current_design trokel_seq

set clk_period 250.0
set io_delay   50.0            ;# 20% of the period, either side

create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]

# 5% derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {RST_N WAKE}]
set outputs [get_ports {EN_BIAS EN_LOOP PRESET BOOST}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports CLK]
set_input_delay -clock clk -max $io_delay $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max $io_delay $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.01 $outputs         ;# 10 fF: an output buffer's input and wire
