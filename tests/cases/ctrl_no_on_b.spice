* Control logic netlist without its on_b cell

.subckt mahos_ctrl clk rst_n en range_hi cmp on_a on_b low_on hold_rst ready vdd vss
x1 decision last_decision en_sync_1 ready vss vss vdd vdd net17 sky130_fd_sc_hd__a31oi_1
x2 rst_n en vss vss vdd vdd clear_n sky130_fd_sc_hd__and2_1
x3 en vss vss vdd vdd on_a sky130_fd_sc_hd__buf_2
x4 vss vss vdd vdd net20 unused1 sky130_fd_sc_hd__conb_1
x5 clk cmp clear_n vss vss vdd vdd decision sky130_fd_sc_hd__dfrtn_1
x6 clk net19 clear_n vss vss vdd vdd ready sky130_fd_sc_hd__dfrtp_1
x7 clk net20 clear_n vss vss vdd vdd en_sync_0 sky130_fd_sc_hd__dfrtp_1
x8 clk en_sync_0 clear_n vss vss vdd vdd en_sync_1 sky130_fd_sc_hd__dfrtp_1
x9 clk net16 clear_n vss vss vdd vdd last_decision sky130_fd_sc_hd__dfrtp_1
x10 range_hi vss vss vdd vdd low_on sky130_fd_sc_hd__inv_1
x11 en vss vss vdd vdd hold_rst sky130_fd_sc_hd__inv_1
x12 last_decision decision en_sync_1 vss vss vdd vdd net16 sky130_fd_sc_hd__mux2_1
x14 net17 net18 vss vss vdd vdd net19 sky130_fd_sc_hd__nor2_1
x15 decision last_decision en_sync_1 vss vss vdd vdd net18 sky130_fd_sc_hd__nor3b_1
.ends mahos_ctrl
