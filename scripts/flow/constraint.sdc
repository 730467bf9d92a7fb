# select_ctrl constraints

set clk_period 100.0
set io_delay 20.0

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Inputs
set inputs [get_ports {rst_n sel[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max $io_delay $inputs
set_input_delay -clock clk -min 0.0 $inputs

# Outputs
set outputs [get_ports {en[*] park rst_ch}]
set_load 0.01 $outputs
set_output_delay -clock clk -max $io_delay $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
