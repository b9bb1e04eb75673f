* Control logic netlist cut off in the middle of a line

.subckt mahos_ctrl clk rst_n en range_hi cmp on_a on_b low_on hold_rst ready vdd vss
x1 decision last_decision en_sync_1 ready vss vss vdd vdd net17 sky130_fd_sc_hd__a31oi_1
x2 rst_n en vss vss vdd vdd clear_n sky130_fd_sc_hd__and2_1
x3 en vss vss vdd vdd on_a sky130_fd_sc_hd__buf_2
x4 vss vss vdd vdd net20 unused1 sky130_fd_sc_hd__conb_1
x5 clk cmp clear_n vss vss vdd vdd decision sky130_fd_sc_hd__dfrtn_1
x6 clk net19 clear_n vss vss vdd vdd ready sky130_fd_sc_hd__dfrtp_1
x7 clk net20 clear_n vss vss vdd vdd en_sync_0 sky130_fd_sc_hd__dfrtp_1
x8 clk en_sync_0 clear_n 