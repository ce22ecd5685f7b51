###############################################################################
# Created by write_sdc
###############################################################################
current_design controller
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 8.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.1000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
create_clock -name fb -period 6.8800 [get_ports {fb}]
set_clock_uncertainty -setup 0.1000 fb
set_clock_uncertainty -hold 0.0500 fb
set_propagated_clock [get_clocks {fb}]
set_input_delay 0.1000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {u_registers.frac_set[0]$_DFFE_PN0P_/CLK}] [get_ports {addr[0]}]
set_input_delay 2.4000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {u_registers.frac_set[0]$_DFFE_PN0P_/CLK}] [get_ports {addr[0]}]
set_input_delay 0.1000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {u_registers.frac_set[0]$_DFFE_PN0P_/CLK}] [get_ports {addr[1]}]
set_input_delay 2.4000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {u_registers.frac_set[0]$_DFFE_PN0P_/CLK}] [get_ports {addr[1]}]
set_input_delay 0.1000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {u_registers.frac_set[0]$_DFFE_PN0P_/CLK}] [get_ports {addr[2]}]
set_load -pin_load 0.0100 [get_ports {dith}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
