* Model bench: the tank at the gate with the tails off

* core with its coil, pad and 50 ohm load
xcore vdd 0 iref on_a on_b low_on hold_rst clk coil rfout cmp mahos_core
xcoil coil vdd coil_model
rload rfout 0 50
* rfout pad, capacitance estimate
cpad rfout 0 150f
* coil pin, connection estimate
cpad_coil coil 0 50f

* en low holds both tails off; range_src picks the range switch
ven en_src 0 0
vrange range_src 0 {vdd}
vclk clk_src 0 0

* unit current into the gate
itest 0 coil dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* Gate admittance and gate-to-rfout ratio around the carrier, then the gate's
* admittance around its second harmonic, in the high range, then the low
foreach range high low
  ac lin 141 1.8g 3.2g
  let g = real(1 / v(coil))
  let b = imag(1 / v(coil))
  let h = mag(v(rfout) / v(coil))
  wrdata tank_$range g b h
  ac lin 71 3.6g 6.4g
  let g = real(1 / v(coil))
  let b = imag(1 / v(coil))
  let h = mag(v(rfout) / v(coil))
  wrdata second_$range g b h
  alter vrange dc = 0
end
.endc
