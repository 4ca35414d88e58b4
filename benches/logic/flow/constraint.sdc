# Calibration FSM: 100 MHz, flops on the falling edge
current_design anicol_cal

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# RST_S leaves the synchroniser's second flop just after a rising edge
set_input_delay -clock clk -max 1.0 [get_ports rst_s]
set_input_delay -clock clk -min 0.1 [get_ports rst_s]

# Q0 settles up to 6.1 ns after the rising edge that starts a compare, and is taken at the
# falling edge of the next cycle, so its setup check spans two cycles.
set_input_delay -clock clk -max 6.1 [get_ports q0]
set_input_delay -clock clk -min 1.0 [get_ports q0]
set_multicycle_path -setup 2 -from [get_ports q0]
set_multicycle_path -hold 1 -from [get_ports q0]

# static pins, changed between accesses
set_input_delay -clock clk -max 1.0 [get_ports {trim_ovr trim[*]}]
set_input_delay -clock clk -min 0.1 [get_ports {trim_ovr trim[*]}]

# outputs reach the control's flops and the DAC before the next rising edge
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
