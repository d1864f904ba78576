# hg_cal at the 50 MHz bench clock
current_design hg_cal

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [list [get_ports rst_n] [get_ports en] [get_ports cmp]]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 $outputs

# The StrongARM decides within about 4 ns of the rising edge at the slow corner, and the
# controller takes cmp on the falling edge, so it gets 6 ns of the first half period.
set_input_delay -clock clk -max 6.0 [get_ports cmp]
set_input_delay -clock clk -min 0.5 [get_ports cmp]

set_input_delay -clock clk -max 4.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# en is asynchronous and enters through the two-flop synchroniser
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# The trim DAC and the select drivers settle within the cycle, so the outputs leave
# most of it to them.
set_output_delay -clock clk -max 4.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
