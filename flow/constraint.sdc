# Tester clock at a fast tester's rate; the test-mode bench steps every 5 us
create_clock -name tck -period 20 [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The tester moves TEN while TCK is low, so we launch it from the falling edge: the
# release then has half a period to recover before the next rising edge.
set_input_delay -clock tck -clock_fall -max 2 [get_ports ten]
set_input_delay -clock tck -clock_fall -min 0.5 [get_ports ten]

# The selects follow TCK through their gate as well as the state, so TCK is their data
# too. They and the stage-off lines get one window at the bias block.
set_output_delay -clock tck -max 4 [all_outputs]
set_output_delay -clock tck -min 0 [all_outputs]
