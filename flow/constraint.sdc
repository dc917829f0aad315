# Phasmid output logic constraints

current_design phasmid_out

create_clock -name clk -period 125 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive every input from a small buffer and load every output with 10 fF
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# D0..D6 change after the comparators' strobe at CLK's fall: within 10 ns (5 ns budget and
# the phase generator's delay), never before it; reset is released the same way
set data_inputs [get_ports {d[*] rst_n}]
set_input_delay -clock clk -clock_fall -max 10 $data_inputs
set_input_delay -clock clk -clock_fall -min 0 $data_inputs

# Leave 100 ns of the period to the core, which takes code and flag on the next rise
set_output_delay -clock clk -max 25 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Derate every cell and net delay by 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
