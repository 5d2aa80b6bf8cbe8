# Controller constraints

current_design dll_ctrl

# Define the system clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Define CK at 533 MHz, which clocks the activity divider alone
create_clock -name ck -period 1.876 [get_ports ck]
set_clock_uncertainty -setup 0.1 [get_clocks ck]
set_clock_uncertainty -hold 0.05 [get_clocks ck]
set_clock_transition 0.15 [get_clocks ck]

# Cut the crossings between CK and the system clock
# The divider's top bit reaches the system clock only through a two-flop
# synchroniser, and CK has no fixed phase to it.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks ck]

# Model port drive and load
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {clk ck}]
set_load 0.02 [all_outputs]

# Budget the inputs
# The detector and gate inputs are asynchronous and land on two-stage
# synchronisers, so their budget only bounds the wire to the first stage.
set_input_delay -clock clk -max 2.0 $data_inputs
set_input_delay -clock clk -min 0.1 $data_inputs

# Budget the outputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
