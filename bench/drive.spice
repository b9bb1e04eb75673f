* Bench supply and control drivers

* supply through the package
.param lsupply=0.5n
vsup vbat 0 {vdd}
rsup vbat vl 0.2
lsup vl vdd {lsupply}

* The reference comes from the battery node, so its 100 uA is counted in the
* supply current.
iiref vbat iref 100u

* control inputs through a 100 ohm source impedance
ren en_src en_pad 100
rrange range_src range_pad 100
rclk clk_src clk_pad 100

* on_a = en, hold_rst = not en
xen1 en_pad 0 0 vdd vdd en_n sky130_fd_sc_hd__inv_2
xen2 en_n 0 0 vdd vdd on_a sky130_fd_sc_hd__inv_4
xen3 en_pad 0 0 vdd vdd hold_rst sky130_fd_sc_hd__inv_2

* on_b = en and range_hi, low_on = not range_hi
xonb en_pad range_pad 0 0 vdd vdd on_b sky130_fd_sc_hd__and2_4
xlow range_pad 0 0 vdd vdd low_on sky130_fd_sc_hd__inv_4

* comparator clock
xclk1 clk_pad 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_2
xclk2 clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
