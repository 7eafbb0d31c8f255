current_design taivar_sequencer

# CLOCK
# The flow reads ABC's period from this line, so the period stays a plain number.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
# The race block drives VALID and WINDOW from small inverters of its own.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {valid window}]
set_driving_cell -lib_cell sg13g2_and2_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_or2_1 -pin X [get_ports pd]
# The integrator's reset switches and the LOCK buffer, with their wires.
set_load 0.01 [get_ports {integrator_reset lock}]

# RACE RESULTS
# VALID and WINDOW are written while the ramps run, from their release 44 ns after the rising edge
# at the earliest, and are steady from the window's end at CLK fall to the next release.
set_input_delay -clock clk -max 510 [get_ports {valid window}]
set_input_delay -clock clk -min 40 [get_ports {valid window}]

# RESET
# PD is asynchronous to the clock. Its release takes every register out of reset within a bound,
# and no hold check applies to it.
set_input_delay -clock clk 0 [get_ports pd]
set_max_delay 50 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# OUTPUTS
# The integrator is released, and LOCK read, before the ramps start 44 ns after the rising edge.
set_output_delay -clock clk -max 960 [get_ports {integrator_reset lock}]
set_output_delay -clock clk -min 0 [get_ports {integrator_reset lock}]
