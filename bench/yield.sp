* Mahos low-range start within 200 ns

.include spice/mahos_core.spice
.include bench/coil.spice
.include bench/drive.spice

* core with its coil and 50 ohm load
xcore vdd 0 iref on_a on_b low_on hold_rst clk coil rfout cmp mahos_core
xcoil coil vdd coil_model
rload rfout 0 50

* low range, one enable edge; clock held low
ven en_src 0 pwl(0 0 2n 0 2.2n {vdd})
vrange range_src 0 0
vclk clk_src 0 0

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(en_pad)
tran 5p 203n 0 5p
wrdata yield.txt v(rfout) v(en_pad)
.endc

.end
