# sar_cal constraints

current_design sar_cal

# Define the 200 kHz calibration clock
set clk_period 5000
create_clock -name clk -period $clk_period [get_ports clk]

# Model the drivers and loads
# cmp_hi and core_ok come from level_down, whose output stage is about a
# unit inverter. clk and rst_n come from the sensor's logic. Each output
# drives one level_up input (about 6 fF of gates) or the done pin, plus
# the wire across the analog top.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {cmp_hi core_ok}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_load 0.02 [all_outputs]

# Budget the ports
# The shifters, trim switches, pad and comparator settle within each
# period, so they get 80% of it and the logic keeps the rest on either
# side. cmp_hi moves no sooner than a level_up, the comparator and a
# level_down after an edge, tens of ns.
set port_delay [expr {0.8 * $clk_period}]
set inputs [get_ports {cmp_hi core_ok rst_n}]
set_input_delay -max $port_delay -clock clk $inputs
set_input_delay -min 10 -clock clk $inputs
set_output_delay -max $port_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# rst_n and core_ok are asynchronous and each enters one synchronising
# flop, so their hold and removal checks are released. Their setup and
# recovery keep the bound above.
set_false_path -hold -from [get_ports {core_ok rst_n}]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
