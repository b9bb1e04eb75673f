# Power bench measurements

source [file join [file dirname [info script]] waveform.tcl]

interp alias {} fail {} waveform::fail power

# Measure the last 100 ns of a 300 ns burst
proc burst {data edge} {
    set time [waveform::column $data time]
    set rfout [waveform::column $data v(rfout)]
    set supply [waveform::column $data i(vsup)]
    set battery [waveform::column $data v(vbat)]
    set t0 [expr {$edge + 198e-9}]
    set t1 [expr {$edge + 298e-9}]

    set watts [waveform::power $time $rfout $t0 $t1 50]
    set current [expr {-[waveform::mean $time $supply $t0 $t1]}]
    set product {}
    foreach i $supply v $battery {lappend product [expr {-$i * $v}]}
    set supplyWatts [waveform::mean $time $product $t0 $t1]
    return [dict create \
        dbm [expr {10 * log10($watts / 1e-3)}] \
        watts $watts \
        frequency [waveform::frequency $time $rfout $t0 $t1] \
        current $current \
        supply $supplyWatts]
}

# Rising enable edges of a run
proc edges {data} {
    set pulses [waveform::pulses [waveform::column $data time] [waveform::column $data v(en_pad)]]
    return [lmap pulse $pulses {lindex $pulse 0}]
}

if {[catch {
    # Read both runs
    set nominal [waveform::run_data power_l0p5n.txt]
    set pulled [waveform::run_data power_l1n.txt]

    set nominalEdges [edges $nominal]
    if {[llength $nominalEdges] != 2} {
        error "expected two enable edges, found [llength $nominalEdges]"
    }
    lassign $nominalEdges highEdge lowEdge
    set high [burst $nominal $highEdge]
    set low [burst $nominal $lowEdge]
    set highPulled [burst $pulled [lindex [edges $pulled] 0]]
} message]} {
    fail $message
}

# Report
puts "high range, 0.5 nH supply inductance"
waveform::figure p_high_dbm [format %.2f [dict get $high dbm]]
waveform::figure freq_ghz [format %.4f [expr {[dict get $high frequency] / 1e9}]]
waveform::figure idd_high_ma [format %.3f [expr {[dict get $high current] * 1e3}]]
waveform::figure efficiency_pct [format %.2f [expr {100 * [dict get $high watts] / [dict get $high supply]}]]

puts "low range"
waveform::figure p_low_dbm [format %.2f [dict get $low dbm]]
waveform::figure freq_ghz [format %.4f [expr {[dict get $low frequency] / 1e9}]]

puts "high range, 1 nH supply inductance"
set pull [expr {100 * abs([dict get $highPulled frequency] / [dict get $high frequency] - 1)}]
waveform::figure freq_pull_pct [format %.3f $pull]
