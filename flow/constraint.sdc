current_design sequencer

create_clock -name clk -period 10.0 [get_ports clk]

# dec comes from the comparators' dfxtp_1 flops, clocked at the rising edge,
# whose outputs settle 0.9 ns later at the slow corner with 20 fF of wire. The
# sequencer takes it at the falling edge, half a cycle later
set_input_delay -clock clk -max 1.0 [get_ports dec*]
set_input_delay -clock clk -min 0.0 [get_ports dec*]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -from_pin CLK -pin Q [get_ports dec*]

# en and rst_n change while clk is low
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports {en rst_n}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {en rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {en rst_n}]

# code and valid are read at the rising edge, through the top level's kit
# inverter into a flop
set_output_delay -clock clk -max 1.0 [get_ports {code* valid}]
set_output_delay -clock clk -min 0.0 [get_ports {code* valid}]

# trims and the fine tap settle within 2 ns of the falling edge, leaving the
# rest of the low half cycle to the muxes
set_output_delay -clock clk -max 3.0 [get_ports {trim* fsel* cal ladder_on calibrated}]
set_output_delay -clock clk -min 0.0 [get_ports {trim* fsel* cal ladder_on calibrated}]

# en and rst_n clear code at once, as they clear the flops, and code is read
# only while valid is high, which rises 9 falling edges after both are high
set_false_path -from [get_ports {en rst_n}] -to [get_ports code*]

# each output drives a kit inverter and its wire
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
