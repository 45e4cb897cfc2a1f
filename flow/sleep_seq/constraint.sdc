current_design sleep_seq

create_clock -name CLK -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks CLK]

# the macro's input timing: valid 1 ns before the rising edge, held 0.3 ns
# after it
set inputs [get_ports {rst_n sleep_req ce}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock CLK -max 9.0 $inputs
set_input_delay -clock CLK -min 0.3 $inputs

# receiving gate plus wire
set_load 0.01 [all_outputs]

# acc_en meets ctl's input latch, closing at the next rising edge. ctl's
# six-inverter input takes no change within 0.1 ns after that edge.
set_output_delay -clock CLK -max 1.0 [get_ports acc_en]
set_output_delay -clock CLK -min -0.1 [get_ports acc_en]

# park must be settled before the falling edge opens the precharge
set_output_delay -clock CLK -clock_fall -max 1.0 [get_ports park]
set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports park]

# s_req leaves the sleep buffer (about 2 ns) 3 ns before the next rising edge
set_output_delay -clock CLK -max 3.0 [get_ports s_req]
set_output_delay -clock CLK -min 0.0 [get_ports s_req]

# the host reads ready at the falling edge, where it sets the next access
set_output_delay -clock CLK -clock_fall -max 1.0 [get_ports ready]
set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports ready]

# iso_req parks ctl through the sleep buffer, given 2 ns here, and must be
# low before the falling edge starts the precharge
set_output_delay -clock CLK -clock_fall -max 2.0 [get_ports iso_req]
set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports iso_req]
