source /opt/signoff/sdc.tcl

set period 1953.125
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ports
# bit is captured on the rise at which its latch is closed. phi1 opens that latch no
# earlier than the 5 ns non-overlap gap after clk rises, so bit holds at least that long.
set outside [at_mean_arrival clk]
set latch_open 5.0
set_input_delay {*}$outside -max [expr {0.2 * $period}] [get_ports bit_in]
set_input_delay {*}$outside -min $latch_open [get_ports bit_in]
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst is asynchronous and released through the two-flop synchroniser, so it
# gets a delay bound instead of recovery and removal checks against clk
set_input_delay {*}$outside 0 [get_ports rst]
set_max_delay -ignore_clock_latency -from [get_ports rst] 10
set_false_path -hold -from [get_ports rst]
