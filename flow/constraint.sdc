current_design iadc_ctrl

create_clock -name clk -period 1000 [get_ports clk]

# pd only sets the synchroniser, whose second flop covers a release near the clock edge
set_input_delay -clock clk 0 [get_ports pd]
set_false_path -from [get_ports pd]

# the comparator latches change dh and dl after the falling edge that strobes them
set_input_delay -clock clk -clock_fall -max 50 [get_ports {dh dl}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {dh dl}]

# The phase generator captures the modes half a clock after the edge that launches them: its capture
# latches close 32.7 to 60.9 ns after the falling clk edge (phases_tran at the five corners of the
# phase generator's configuration, schematic, run of 2026-12-25). Setup: the least capture delay
# less 8 ns for the 1 kohm drive and the latch; hold: the greatest capture delay and 5 ns.
set_output_delay -clock clk -clock_fall -max -24 [get_ports {rst_next hold_next step2_next pre_next}]
set_output_delay -clock clk -clock_fall -min -66 [get_ports {rst_next hold_next step2_next pre_next}]

# code and ready leave the macro
set_output_delay -clock clk -max 200 [get_ports {code[*] ready}]
set_output_delay -clock clk -min 0 [get_ports {code[*] ready}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.01 [all_outputs]
