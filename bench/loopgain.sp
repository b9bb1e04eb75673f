* Mahos small-signal loop gain at the gate

.include spice/mahos_core.spice
.include bench/coil.spice
.include bench/drive.spice

* Both copies below run from an ideal quiet supply (vq), the one exception to
* feeding the supply through the package's R and L. Fed that way, vq
* resonates near 1.6 GHz with the decoupling, the two copies' ac currents
* meet there, and the gate admittances are no longer taken against vdd. The
* kit-cell drivers keep the bench supply.
vquiet vq 0 {vdd}

* enable held high, range chosen by the parameter
.param range=0
ven en_src 0 {vdd}
vrange range_src 0 {vdd * range}
vclk clk_src 0 0

* Core copy: device, c1, c2, the sa-sb MIM and the real tails, gate driven
* against vq
xosc gcore sa sb vq 0 osc_core
xtail iref on_a on_b sa sb vq vq vq 0 tail_mirror
* wiring of the drawn core, as in synth/estimates.txt
cwire_sa sa 0 40f
cwire_sb sb 0 148f
* isolated p-well junction on sa that the extraction misses
cwell_sa sa vq 55f
vcore gcore vq dc 0 ac 1

* Tank copy: coil with its pin, transformer with its pad, 50 ohm and range
* switch, detector tap, driven by a current so the coil keeps the gate's DC
* level
xcoil gtank vq coil_model
xmatch gtank rftank low_on 0 cap_match
rload rftank 0 50
cpad rftank 0 150f
cpad_coil gtank 0 50f
xdet gtank hold_rst dettank reftank vq 0 peak_detector
xbias ireftank 0 0 vq vq dettank reftank vq 0 tail_mirror
iireftank vq ireftank {iref}
* wiring of the drawn core
cwire_coil gtank 0 47f
cwire_rfout rftank 0 47f
cwire_det dettank 0 3f
cwire_ref reftank 0 3f
itank 0 gtank dc 0 ac 1

.control
foreach range 0 1
  alterparam range=$range
  reset
  ac lin 2001 1.5g 3.5g

  * Admittances at the gate
  let ycore = -i(vcore)
  let ytank = 1 / v(gtank)
  let btotal = imag(ycore + ytank)
  let gcore = real(ycore)
  let gtank = real(ytank)

  * The loop resonates where the gate's susceptance rises through zero
  meas ac fzero when btotal=0 rise=1
  meas ac gcorezero find gcore at=fzero
  meas ac gtankzero find gtank at=fzero

  * A tank conductance that is not positive gives a negative figure
  if gtankzero > 0
    let gain = -gcorezero / gtankzero
  else
    echo "loopgain: tank conductance is not positive"
    let gain = -abs(gcorezero / gtankzero)
  end
  if $range = 0
    let gain_low = gain
    let fzero_low_ghz = fzero / 1e9
    print fzero_low_ghz gain_low
  else
    let gain_high = gain
    let fzero_high_ghz = fzero / 1e9
    print fzero_high_ghz gain_high
  end
end
.endc

.end
