# Calibration logic constraints

current_design segcal_cal

# Clock
# Every register of the search takes the falling edge, so a path between two
# registers has the whole period and a port path has half of it.
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and wires by 5% each way
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads at the ports
set control_inputs [get_ports {rst_n start thr_code[*]}]
set analog_outputs [get_ports {trim_p[*] trim_n[*] dac_code[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $control_inputs
set_load 0.01 [all_outputs]

# hit comes straight from the latch's NAND SR latch
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports hit]

# Budgets against the clock at the clk port
# The latch takes its clock from the same line as this block, so its hit flag and
# the settling of its trim switches are quoted against clk at the port, not against
# the registers' own clock tree.
# hit rises 5.01 ns after the rising edge in the slowest decision that the decision bench
# measures (ss, 85 C, 0.1 mV past the trip with a full bank). The budget is 5.2 ns, which the
# latch_decision row holds the latch to, so the two must change together. The registers meet it
# because their clock is delayed behind the gate.
set_input_delay -clock clk -max 5.2 [get_ports hit]
set_input_delay -clock clk -min 0.0 [get_ports hit]
set_input_delay -clock clk -max 2.0 $control_inputs
set_input_delay -clock clk -min 0.0 $control_inputs

# Leave the switch drivers and the banks 2 ns to settle before the next rising edge
set_output_delay -clock clk -max 2.0 $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs
set_output_delay -clock clk -max 2.0 [get_ports busy]
set_output_delay -clock clk -min 0.0 [get_ports busy]
