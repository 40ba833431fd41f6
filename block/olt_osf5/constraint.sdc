current_design olt_osf5

set clk_period 1.5
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [get_ports {din[*]}]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [get_ports {dout[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {din[*]}]
set_load 0.005 [get_ports {dout[*]}]
