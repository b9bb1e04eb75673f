* Mahos carrier detector margins

* supply through the package
vsup vbat 0 {vdd}
rsup vbat vl 0.2
lsup vl vdd 0.5n
iiref vbat iref 100u

* mirror for the detector sinks, tail legs off
xtail iref 0 0 vdd vdd det ref vdd 0 tail_mirror

* detector and comparator, as placed in the core
xdet coil hold_rst det ref vdd 0 peak_detector
xcmp clk det ref cmp vdd 0 latch_comparator
* wire estimates
cwire_coil coil 0 20f
cwire_det det 0 3f
cwire_ref ref 0 3f
* the decision drives a logic input
xload cmp 0 0 vdd vdd cmp_n sky130_fd_sc_hd__inv_1

* Carrier at the gate from a 50 ohm source, weakest low-range amplitude. The
* amplitude ramps up from en to tfull so the comparator's trip point can be
* found, then holds.
.param carrier=1 amplitude=0.25 frequency=2.39g ten=20n tfull=1020n
brf rf_src 0 v = {vdd} + {carrier * amplitude} * min(max((time - ten) / (tfull - ten), 0), 1) * sin(2 * pi * {frequency} * time)
rrf rf_src coil 50

* en and clk through kit inverters, 100 ohm source impedance
ven en_src 0 pwl(0 0 {ten} 0 {ten + 0.2n} {vdd})
ren en_src en_pad 100
xen en_pad 0 0 vdd vdd hold_rst sky130_fd_sc_hd__inv_2
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk clk_src clk_pad 100
xclk1 clk_pad 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_2
xclk2 clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

.csparam vsupply={vdd}

.control
save v(coil) v(det) v(ref) v(cmp) v(clk) v(xdet.hold)
let half = vsupply / 2

* Decisions are taken on clk edges at 5 ns + k x 20 ns and hold from about
* 1 ns after their edge to 1 ns after the next, so the integral of cmp over
* whole periods counts the high ones. Margins are worst over the window,
* carrier ripple and kickback included.

* run without carrier, 18 decisions from 45 ns
alterparam carrier=0
reset
tran 200p 412n
let diff = v(det) - v(ref)
meas tran quiet_max max diff from=45n to=405n
meas tran quiet_mean avg diff from=45n to=405n
meas tran quiet_high integ v(cmp) from=46n to=406n
let held = v(xdet.hold) - v(ref)
meas tran quiet_held avg held from=45n to=405n
set quiet_max = "$&quiet_max"
set quiet_mean = "$&quiet_mean"
set quiet_high = "$&quiet_high"
set quiet_held = "$&quiet_held"

* run with carrier, ramped to full amplitude, then 17 decisions from 1065 ns
alterparam carrier=1
reset
tran 20p 1412n
let diff = v(det) - v(ref)
meas tran gate_pp pp v(coil) from=1065n to=1405n
meas tran signal_min min diff from=1065n to=1405n
meas tran signal_high integ v(cmp) from=1066n to=1406n

* Take the trip point midway between the input difference at the first high
* decision on the ramp and at the low one before it, each averaged over one
* carrier cycle after its clk edge.
meas tran first_high when v(cmp)=half rise=1 td=30n
let edge_high = 5n + 20n * floor((first_high - 5n) / 20n)
let edge_high_end = edge_high + 0.42n
let edge_low = edge_high - 20n
let edge_low_end = edge_low + 0.42n
meas tran trip_high avg diff from=$&edge_high to=$&edge_high_end
meas tran trip_low avg diff from=$&edge_low to=$&edge_low_end

* print the figures
let quiet_max = $quiet_max
let quiet_mean = $quiet_mean
let quiet_high = $quiet_high
let quiet_held = $quiet_held
let trip = (trip_high + trip_low) / 2
let signal_margin_mv = 1000 * (signal_min - trip)
let quiet_margin_mv = 1000 * (trip - quiet_max)
let false_decisions = floor(quiet_high / (vsupply * 20n) + 0.5)
let missed_decisions = 17 - floor(signal_high / (vsupply * 20n) + 0.5)
let threshold_mv = -1000 * quiet_mean
let offset_mv = 1000 * (quiet_held - trip)
let trip_mv = 1000 * trip
let trip_step_mv = 1000 * (trip_high - trip_low)
let gate_amplitude_mv = 500 * gate_pp
echo "signal_margin_mv = $&signal_margin_mv"
echo "quiet_margin_mv = $&quiet_margin_mv"
echo "false_decisions = $&false_decisions"
echo "missed_decisions = $&missed_decisions"
echo "threshold_mv = $&threshold_mv"
echo "offset_mv = $&offset_mv"
echo "trip_mv = $&trip_mv"
echo "trip_step_mv = $&trip_step_mv"
echo "gate_amplitude_mv = $&gate_amplitude_mv"
.endc

.end
