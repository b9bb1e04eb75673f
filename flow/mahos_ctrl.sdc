# Mahos control logic constraints

# Define the 50 MHz clock
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs as the benches do
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {en range_hi rst_n}]
# The comparator's SR latch is a pair of cross-coupled NOR gates of minimum size.
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports cmp]

# Load the outputs with the gates they drive in mahos_core
# These are estimates from gate area: low_on drives the 600 um switch of the
# low-range shunt, on_b leg B's switch and its trim inverter, on_a leg A's
# switch.
set_load 1.0 [get_ports low_on]
set_load 0.2 [get_ports on_b]
set_load 0.1 [get_ports on_a]
set_load 0.01 [get_ports {hold_rst ready}]

# Budget the ports against the registers' mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -min 0.5 [get_ports {en range_hi rst_n}]
set_input_delay {*}$outside -max 4.0 [get_ports {en range_hi rst_n}]
set_output_delay {*}$outside -min 0.0 [get_ports {on_a on_b low_on hold_rst ready}]
set_output_delay {*}$outside -max 4.0 [get_ports {on_a on_b low_on hold_rst ready}]

# The comparator's output changes just after each rising edge and is captured
# on the falling edge, so its budget counts from the rising edge and leaves
# the second half of the period for setup.
set_input_delay {*}$outside -min 0.2 [get_ports cmp]
set_input_delay {*}$outside -max 5.0 [get_ports cmp]
