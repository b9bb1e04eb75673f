* Mahos low-range start within 200 ns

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

* low range, one enable edge; clock held low
ven en_src 0 pwl(0 0 2n 0 2.2n {vdd})
vrange range_src 0 0
vclk clk_src 0 0

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(en_pad)

* Run 40 ns first and stop there when its last 10 ns show a steady carrier
* above 39.8 mV, which every start seen so far has done within 4 ns. Otherwise
* the whole 200 ns is run, and bench/yield.tcl judges either record alike.
* Steps of at most 10 ps move the start time by 0.01 ns against 5 ps at
* typical and halve the run time, so this bench alone takes them.
tran 10p 42n 0 10p
meas tran early_top max v(rfout) from=32n to=37n
meas tran early_bottom min v(rfout) from=32n to=37n
meas tran late_top max v(rfout) from=37n to=42n
meas tran late_bottom min v(rfout) from=37n to=42n
let early = (early_top - early_bottom) / 2
let late = (late_top - late_bottom) / 2
if late >= 0.0398 and late <= 1.02 * early and late >= 0.98 * early
  echo yield: steady carrier at the end of the 40 ns run
else
  echo yield: no steady carrier in the 40 ns run so it is repeated for 200 ns
  reset
  tran 10p 203n 0 10p
end
wrdata yield.txt v(rfout) v(en_pad)
.endc

.end
