# CLOCK
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# PORTS
# Ports get 20 ns of the period outside the block, for the kit buffers ahead
# of the analog blocks and for the comparator's bridge into cmp.
set inputs [get_ports {cmp rst_n}]
set outputs [get_ports {code[*] strobe ramp_rst plate_rst hold tune_en done}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk cmp rst_n}]
set_load 0.01 $outputs
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 1 $inputs
set_output_delay -clock clk -max 20 $outputs
set_output_delay -clock clk -min 0 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
