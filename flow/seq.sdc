current_design seq

set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
# grant comes from a register of the microcontroller on clk and ready goes back to one, and the
# control lines start the control buffer's break-before-make, so each side of a port gets half the
# period and the earliest change is at the clock edge.
set_input_delay -clock clk -max 1.0 [get_ports grant]
set_input_delay -clock clk -min 0.0 [get_ports grant]
set_output_delay -clock clk -max 1.0 [get_ports {cal_in cal_loop cal_sense ready}]
set_output_delay -clock clk -min 0.0 [get_ports {cal_in cal_loop cal_sense ready}]

# en is asynchronous and its release passes the synchroniser, and rate is steady from before en
# rises, so each keeps a bound of one period from the clock edge and no hold check.
set_input_delay -clock clk 0.0 [get_ports {en rate}]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {en rate}]
set_false_path -hold -from [get_ports {en rate}]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {en grant rate}]

# 10 fF, the control buffer's input inverter and the route to it
set_load 0.010 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
