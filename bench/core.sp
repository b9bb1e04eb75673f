* Mahos core output power, high range

.include spice/mahos_core.spice
.include bench/coil.spice
.include bench/drive.spice

* core with its coil, pad and 50 ohm load
xcore vdd 0 iref on_a on_b low_on hold_rst clk coil rfout cmp mahos_core
xcoil coil vdd coil_model
rload rfout 0 50
* rfout pad, capacitance estimate
cpad rfout 0 150f
* coil pin, connection estimate
cpad_coil coil 0 50f

* one high-range burst; clock held low
ven en_src 0 pwl(0 0 2n 0 2.2n {vdd})
vrange range_src 0 {vdd}
vclk clk_src 0 0

.control
set wr_singlescale
set wr_vecnames
save v(rfout) i(vsup) v(vbat) v(en_pad)
tran 5p 122n 0 5p
wrdata core.txt v(rfout) i(vsup) v(vbat) v(en_pad)
.endc

.end
