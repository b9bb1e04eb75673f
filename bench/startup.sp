* Mahos start-up after an enable edge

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

* high range burst, then low range, 150 ns each; clock held low
ven en_src 0 pwl(0 0 2n 0 2.2n {vdd} 152n {vdd} 152.2n 0 172n 0 172.2n {vdd})
vrange range_src 0 pwl(0 {vdd} 156n {vdd} 156.2n 0)
vclk clk_src 0 0

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(en_pad)
tran 5p 323n 0 5p
wrdata startup.txt v(rfout) v(en_pad)
.endc

.end
