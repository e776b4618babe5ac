current_design sar_logic

# CLOCK
set clk_period 16.667
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# The macro's own input buffers drive clk, rst_n, slow and pd. The comparator's
# output latch is a pair of cross-coupled NAND2 gates with 1 um devices.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n slow pd}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports cmp_p]

# The macro's wire estimates plus the gates behind each pin: two DAC request
# gates per side, both samplers, the comparator's clock devices.
set requests [get_ports {dac_up[*] dac_dn[*]}]
set_load 0.025 $requests
set_load 0.040 [get_ports track]
set_load 0.020 [get_ports cmp_clk]
set_load 0.010 [get_ports {dout[*] valid}]

# COMPARATOR DECISION
set_input_delay -max 5.0 -clock clk [get_ports cmp_p]
# The SR latch holds cmp_p until cmp_clk next rises, which is no earlier than
# the next rising CLK edge, so cmp_p changes no sooner than 0 ns after that edge.
set_input_delay -min 0.0 -clock clk [get_ports cmp_p]

# DAC, SAMPLER AND COMPARATOR CLOCK
# Every change must reach its pin 1.5 ns after the CLK edge that launches it,
# clock tree included. The delay of period/2 - 1.5 ns against both CLK edges
# captures each launch at the next edge of the other kind, 1.5 ns after its
# own; the second capture of each pair is a full period out and never binds.
# cmp_clk is held to the same budget as data, timed from the clk port through
# both clock gates, since the comparator's 5 ns decision counts from its edge.
set request_budget 1.5
set request_delay [expr {$clk_period / 2.0 - $request_budget}]
set analog_outputs [get_ports {dac_up[*] dac_dn[*] track cmp_clk}]
set_output_delay -max $request_delay -clock clk $analog_outputs
set_output_delay -max $request_delay -clock clk -clock_fall -add_delay $analog_outputs
set_output_delay -min 0.0 -clock clk -add_delay $analog_outputs
set_output_delay -min 0.0 -clock clk -clock_fall -add_delay $analog_outputs

# USER'S REGISTER
# Leaves 4 ns of the next CLK cycle to the user's route and register setup.
set user_outputs [get_ports {dout[*] valid}]
set_output_delay -max 4.0 -clock clk $user_outputs
set_output_delay -min 0.0 -clock clk $user_outputs

# ASYNCHRONOUS INPUTS
# rst_n only clears the release pipe, which retimes its rising edge.
set_false_path -from [get_ports rst_n]
# slow and pd enter through two-flop synchronisers.
set_false_path -from [get_ports slow]
set_false_path -from [get_ports pd]
