* Bench drivers with an inv_1 on every control input

* reference current, 100 uA with a 10% tolerance
.param iref=100u

* supply through the package
.param lsupply=0.5n
vsup vbat 0 {vdd}
rsup vbat vl 0.2
lsup vl vdd {lsupply}

* The reference comes from the battery node, so its 100 uA is counted in the
* supply current.
iiref vbat iref {iref}

* control inputs through a 100 ohm source impedance
ren en_src en_pad 100
rrange range_src range_pad 100
rclk clk_src clk_pad 100

* Same logic as mahos_ctrl, but every control input is driven by an inv_1
xen_n en_pad 0 0 vdd vdd en_n sky130_fd_sc_hd__inv_1
xon_b_n en_pad range_pad 0 0 vdd vdd on_b_n sky130_fd_sc_hd__nand2_1
xon_a en_n 0 0 vdd vdd on_a sky130_fd_sc_hd__inv_1
xhold en_pad 0 0 vdd vdd hold_rst sky130_fd_sc_hd__inv_1
xlow range_pad 0 0 vdd vdd low_on sky130_fd_sc_hd__inv_1
xon_b on_b_n 0 0 vdd vdd on_b sky130_fd_sc_hd__inv_1

* comparator clock
xclk1 clk_pad 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_2
xclk2 clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
