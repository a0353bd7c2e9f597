current_design ledtrip_ctrl

# 50 MHz, rail-swing clock from a kit buffer
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# environment
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# flag follows the falling edge by the latch's decision time and the capture delay, within their
# limits of 5 ns and 0.5 ns
set_input_delay -clock clk -clock_fall -max 5.5 [get_ports flag]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports flag]

# en must settle on the tap before the next falling edge decides on it
set_output_delay -clock clk -clock_fall 2.0 [get_ports {en[*]}]

# the tester reads code, done and hit over several cycles
set_output_delay -clock clk 10.0 [get_ports {code[*] done hit}]

# sel is static, and test_en and rst_n come from the tester with no relation to clk. Entry and exit are
# absorbed by the clear and by the arming edge, so these pins carry no timing check.
set_false_path -from [get_ports {sel[*] test_en rst_n}]
