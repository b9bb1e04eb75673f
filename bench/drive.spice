* Bench supply and control drivers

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

* Control cells as mahos_ctrl has them: on_a = buf_2(en),
* hold_rst = inv_1(en), low_on = inv_1(range_hi), on_b = nor2_1(low_on, hold_rst)
xon_a en_pad 0 0 vdd vdd on_a sky130_fd_sc_hd__buf_2
xhold en_pad 0 0 vdd vdd hold_rst sky130_fd_sc_hd__inv_1
xlow range_pad 0 0 vdd vdd low_on sky130_fd_sc_hd__inv_1
xon_b low_on hold_rst 0 0 vdd vdd on_b sky130_fd_sc_hd__nor2_1

* comparator clock
xclk1 clk_pad 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_2
xclk2 clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
