# Trim engine constraints

current_design trim_engine

# Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Macro inputs
# The macro samples EN, WE, A, D and TRIM at the rising edge with a setup of 1.0 ns and a hold of 0.2 ns.
set macro_inputs [get_ports {sram_en sram_we sram_addr[*] sram_d[*] trim[*]}]
set_output_delay -clock clk -max 1.0 $macro_inputs
set_output_delay -clock clk -min -0.2 $macro_inputs

# Macro output
# Q is valid 4.0 ns after the edge of its read at the slowest corner and held until the next read.
set_input_delay -clock clk -max 4.0 [get_ports {sram_q[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {sram_q[*]}]

# Reset and fuse side
set_input_delay -clock clk -max 2.0 [get_ports reset_n]
set_input_delay -clock clk -min 0.5 [get_ports reset_n]
set_output_delay -clock clk -max 2.0 [get_ports {done no_code}]
set_output_delay -clock clk -min 0.0 [get_ports {done no_code}]
