# Start-up bench measurements

source [file join [file dirname [info script]] waveform.tcl]

# Floor of the final amplitude: -18 dBm into 50 ohm, peak
set floor 0.0398

interp alias {} fail {} waveform::fail startup

if {[catch {
    set data [waveform::run_data startup.txt]
    set time [waveform::column $data time]
    set rfout [waveform::column $data v(rfout)]
    set enable [waveform::column $data v(en_pad)]

    # Find the two enable edges
    set pulses [waveform::pulses $time $enable]
    if {[llength $pulses] != 2} {
        error "expected two enable pulses, found [llength $pulses]"
    }
    set highEdge [lindex $pulses 0 0]
    set lowEdge [lindex $pulses 1 0]
} message]} {
    fail $message
}

# Measure each burst over the 149 ns after its edge
set failures {}
foreach range {high low} edge [list $highEdge $lowEdge] {
    set tend [expr {$edge + 149e-9}]
    if {[catch {
        set final [waveform::amplitude $time $rfout [expr {$tend - 25e-9}] $tend]
    } message]} {
        fail "$range range: $message"
    }
    puts "$range range"
    waveform::figure final_mv [format %.2f [expr {1e3 * $final}]]
    if {[catch {
        set t90 [waveform::settle_time $time $rfout $edge $tend 0.9 $floor]
    } message]} {
        puts "$range range: no t90 ($message)"
        lappend failures $range
        continue
    }
    waveform::figure t90_ns [format %.2f [expr {1e9 * $t90}]]
    if {[catch {
        set settling [waveform::settling $time $rfout $edge $tend $waveform::settleBandDb $floor]
    } message]} {
        puts "$range range: no settling time ($message)"
        lappend failures $range
        continue
    }
    waveform::figure overshoot_db [format %.2f [dict get $settling overshoot_db]]
    waveform::figure settle_ns [format %.2f [expr {1e9 * [dict get $settling settle]}]]
}

if {[llength $failures] > 0} {
    fail "carrier did not start or settle in the [join $failures { and }] range"
}
