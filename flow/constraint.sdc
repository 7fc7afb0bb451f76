current_design atitherm_ctrl

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# bit leaves the comparator latch within 100 ns of the falling edge and holds for a cycle
set_input_delay -clock clk -clock_fall -max 100 [get_ports bit]
set_input_delay -clock clk -clock_fall -min 0 [get_ports bit]

# start, ratio and rst_n come from logic on the same clock
set_input_delay -clock clk -max 200 [get_ports {start ratio rst_n}]
set_input_delay -clock clk -min 0 [get_ports {start ratio rst_n}]

# en, boost, rst_int and mode settle through the pin buffers well ahead of the falling edge
set_output_delay -clock clk -max 600 [get_ports {en boost rst_int mode}]
set_output_delay -clock clk -min 0 [get_ports {en boost rst_int mode}]

set_output_delay -clock clk -max 200 [get_ports {code[*] done busy}]
set_output_delay -clock clk -min 0 [get_ports {code[*] done busy}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
