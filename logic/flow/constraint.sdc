# Sequencer constraints

# 250 MHz sequencer clock
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate on cells and nets, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# port groups
set tester_inputs [get_ports {rst_n start pause_cycles[*] tap_low[*] tap_high[*] pass_enable[*]}]
set macro_data [get_ports {Q[*]}]
set macro_write [get_ports {WA[*] D[*]}]
set macro_control [get_ports {WE RE PRE SAE RA[*] TAP[*]}]
set tester_outputs [get_ports {busy done fail_above[*] fail_below[*]}]

# tester side: a buffer's drive, 1 ns of its cycle
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [concat $tester_inputs $macro_data]
set_input_delay -clock clk -max 1.0 $tester_inputs
set_input_delay -clock clk -min 0.2 $tester_inputs
set_output_delay -clock clk -max 1.0 $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs
set_load 0.010 $tester_outputs

# macro read data
# Q settles t_SA (about 1 ns) after SAE and is sampled two edges later. It is timed here as if it
# came 2 ns after every edge, a tighter budget than the read gives it.
set_input_delay -clock clk -max 2.0 $macro_data
set_input_delay -clock clk -min 0.5 $macro_data

# macro write address and data, launched on the falling edge before c0
# WE rises at c1, a clock and a half after that edge, and WA and D must reach the pins t_su = 1 ns
# ahead of it: 1 ns after the next falling edge, with WE's own clock-to-pin delay left out. They
# change again a clock and a half after WE falls, so t_hold = 1 ns plus up to 1 ns of WE's delay
# is kept while they arrive later than 4 ns before their own launching edge.
set_output_delay -clock clk -clock_fall -max -1.0 $macro_write
set_output_delay -clock clk -clock_fall -min 4.0 $macro_write

# macro control pins: their edges are a whole clock apart
set_output_delay -clock clk -max 1.0 $macro_control
set_output_delay -clock clk -min 0.0 $macro_control

# macro pin loads: WE and RE enable a decoder's sixteen gates, the rest are single inputs
set_load 0.035 [get_ports {WE RE}]
set_load 0.010 [concat $macro_write [get_ports {PRE SAE RA[*] TAP[*]}]]
