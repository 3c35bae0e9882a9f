current_design pha_seq

create_clock -name clk -period 31.25 [get_ports clk]

# a fifth of the period on each side for the microcontroller and the analog pins
set_input_delay 6.25 -clock clk [get_ports {rst_n trig manual man_range cmp}]
set_output_delay 6.25 -clock clk [get_ports {hold strobe sel range valid}]

set_timing_derate -late 1.05
set_timing_derate -early 0.95
