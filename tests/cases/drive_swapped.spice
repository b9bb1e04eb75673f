* Bench drivers with the right cells and the nor2_1's inputs swapped

xon_a en_pad 0 0 vdd vdd on_a sky130_fd_sc_hd__buf_2
xhold en_pad 0 0 vdd vdd hold_rst sky130_fd_sc_hd__inv_1
xlow range_pad 0 0 vdd vdd low_on sky130_fd_sc_hd__inv_1
xon_b hold_rst low_on 0 0 vdd vdd on_b sky130_fd_sc_hd__nor2_1
