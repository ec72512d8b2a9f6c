current_design pa_ctrl

# CLOCK
# Receiver p's squared output at 403 MHz; both edges launch and capture
create_clock -name clk -period 2.48 [get_ports clk]
set_clock_uncertainty -setup 0.05 [get_clocks clk]
set_clock_uncertainty -hold 0.02 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set async_inputs [get_ports {rst_n en rx_ok lost_p lost_n tm[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.015 [all_outputs]
set_input_delay 0 -clock clk $async_inputs

# Asynchronous inputs meet two-flop synchronisers or clear pins; they keep a bound of one period.
set_max_delay 2.48 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# drv_en_p leaves on a falling edge and must settle before the next rising one, drv_en_n the
# other way round, so that each side's NAND sees its enable change only in its own low phase.
# The 0.2 ns covers the wire to the core and the NAND's input.
set_output_delay -max 0.2 -clock clk [get_ports drv_en_p]
set_output_delay -min 0 -clock clk [get_ports drv_en_p]
set_output_delay -max 0.2 -clock clk -clock_fall [get_ports drv_en_n]
set_output_delay -min 0 -clock clk -clock_fall [get_ports drv_en_n]

# The other outputs feed asynchronous circuits and get a period from their launching edge.
set_output_delay -max 0.4 -clock clk -clock_fall [get_ports drv_on]
set_output_delay -min 0 -clock clk -clock_fall [get_ports drv_on]
set_output_delay -max 0.4 -clock clk [get_ports {det_en sel_det sel_rep ready}]
set_output_delay -min 0 -clock clk [get_ports {det_en sel_det sel_rep ready}]
