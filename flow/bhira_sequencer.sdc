# bhira_sequencer constraints

create_clock -name CLK -period 20.0 [get_ports CLK]

# Drive and load the pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Budget the synchronous pins
set_input_delay -clock CLK -max 4.0 [get_ports {SEL MODE}]
set_input_delay -clock CLK -min 0.0 [get_ports {SEL MODE}]
set_output_delay -clock CLK -max 4.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# Bound the reset without a hold check
# RST_N is asynchronous and its release passes the two-stage synchroniser,
# so its wire to the clear pins is only bounded by one period.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# Derate early and late paths by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
