current_design lk_trim

# CLOCK
# 20 ns: a 50 MHz serial clock from the tester; the codes are loaded once a die
set clk_period 20.0
create_clock -name sclk -period $clk_period [get_ports sclk]
set_clock_uncertainty 0.25 [get_clocks sclk]
set_clock_transition 0.5 [get_clocks sclk]

# PORTS
# a fifth of the period each side for the tester's pins and the wire to them
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock sclk [get_ports {rst_n sdi le}]
set_output_delay $io_delay -clock sclk [all_outputs]
set_input_transition 0.5 [get_ports {rst_n sdi le}]
set_load 0.02 [all_outputs]    ;# a level shifter's gates and 100 um of wire

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
