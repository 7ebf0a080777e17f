# ---------------------------------------------------------------------------
# seq.sdc             Sequencer constraints, 1 MHz clock
# ---------------------------------------------------------------------------
current_design seq

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# en and rst_n are asynchronous to clk. The window below stands for a host
# that moves them anywhere from its clock edge to mid-cycle, so recovery and
# removal are timed at every flop. Outside it the release is still safe,
# because only en_sync[0] has a D input that differs from its reset value.
set_input_delay  -clock clk -max [expr {0.5 * $period}] [get_ports {en rst_n}]
set_input_delay  -clock clk -min 0.0                    [get_ports {en rst_n}]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                    [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
