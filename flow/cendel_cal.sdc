# cendel_cal constraints

# CLKD at 2.56 MHz
create_clock -name clk -period 390.625 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The comparators strobe early in phase 1 and their decisions reach qh and ql about 20 ns after the
# rising edge through the down-shifters, so the window is taken as 10 to 30 ns.
set_input_delay -clock clk -max 30.0 [get_ports {qh ql}]
set_input_delay -clock clk -min 10.0 [get_ports {qh ql}]

# static pins, read at reset release
set_input_delay -clock clk -max 40.0 [get_ports {bypass code_in[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {bypass code_in[*]}]

# rst_n is asynchronous and its release passes a two-stage synchroniser before the search acts on it,
# so it keeps only a bound on its delay to the reset pins and no hold or removal check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The level shifters into the analog core must pass a new trim code, cal_short or int_rst well ahead
# of the next phase 2, which starts at the falling edge, so 20 ns of the half period is given to them.
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
