* Bench drivers with the earlier cells on on_a, on_b and low_on

xen1 en_pad 0 0 vdd vdd en_n sky130_fd_sc_hd__inv_2
xen2 en_n 0 0 vdd vdd on_a sky130_fd_sc_hd__inv_4
xen3 en_pad 0 0 vdd vdd hold_rst sky130_fd_sc_hd__inv_1
xonb en_pad range_pad 0 0 vdd vdd on_b sky130_fd_sc_hd__and2_4
xlow range_pad 0 0 vdd vdd low_on sky130_fd_sc_hd__inv_4
