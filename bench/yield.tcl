# Yield bench measurement

source [file join [file dirname [info script]] waveform.tcl]

# Start level: -18 dBm into 50 ohm, peak
set level 0.0398

interp alias {} fail {} waveform::fail yield

if {[catch {
    set data [waveform::run_data yield.txt]
    set time [waveform::column $data time]
    set rfout [waveform::column $data v(rfout)]
    set edge [lindex [waveform::pulses $time [waveform::column $data v(en_pad)]] 0 0]
} message]} {
    fail $message
}

# A carrier that has not started prints no start_ns and fails the run
set tend [expr {min($edge + 200e-9, [lindex $time end])}]
if {[catch {waveform::start_time $time $rfout $edge $tend $level} start]} {
    fail "no start within 200 ns: $start"
}
waveform::figure start_ns [format %.2f [expr {1e9 * $start}]]
