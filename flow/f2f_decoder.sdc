current_design f2f_decoder

# CLOCK
set clk_period 2000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# INPUTS AND OUTPUTS
# rx and rst_n are asynchronous to the bench clock, and rx enters through the synchroniser.
# A budget of a fifth of the period on every port keeps their paths timed with room on both sides.
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
