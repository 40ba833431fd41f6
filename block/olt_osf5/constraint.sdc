current_design olt_osf5

set clk_period 1.5
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [get_ports {din[*]}]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [get_ports {dout[*] dout_dly}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {din[*] dsel[*]}]
set_load 0.005 [get_ports {dout[*] dout_dly}]

# dsel sets olt_pdly4_1's code and is held steady while the block runs, because a change of code while
# dout[0] moves can glitch dout_dly; it has no timed path
set_input_delay 0 -clock clk [get_ports {dsel[*]}]
set_false_path -from [get_ports {dsel[*]}]

# dout_dly is dout[0] after up to four delay units, 2.3 ns at the slow corner, and the receiver samples it
# two cycles later than dout; the hold check stays on the launch edge
set_multicycle_path 3 -setup -to [get_ports dout_dly]
set_multicycle_path 2 -hold -to [get_ports dout_dly]
