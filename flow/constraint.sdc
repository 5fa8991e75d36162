# Calibration FSM constraints

current_design todtap_cal

# Clock at 200 MHz
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate every cell and net by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget a fifth of the period on each side of the ports
# The falling-edge registers (cal_mode, trial, probe, taps) take no
# exception, so their paths to and from the rising-edge registers and the
# ports are timed as the half cycles they are.
set port_delay [expr {0.2 * $clk_period}]
set inputs [get_ports {rst_n cal_start early sel[*]}]
set_input_delay $port_delay -clock clk $inputs
set_output_delay $port_delay -clock clk [all_outputs]

# Drive and load the ports as the macro does
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
