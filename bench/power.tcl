# Power bench measurements

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval power {
    # The last 58 ns of a 150 ns burst, from its enable edge. The envelope
    # settles within 1 dB in 15 to 30 ns, and burst fails when it has not by
    # the window's start.
    variable settings [dict create window {90e-9 148e-9}]
    # Floor of the final amplitude: -18 dBm into 50 ohm, peak
    variable floor 0.0398
}

# Figures of one burst over its window, once its envelope has settled;
# SETTINGS may replace the window and the floor
proc power::burst {data edge {settings {}}} {
    variable floor
    set settings [dict merge [dict create floor $floor] $power::settings $settings]
    set time [waveform::column $data time]
    set rfout [waveform::column $data v(rfout)]
    set supply [waveform::column $data i(vsup)]
    set battery [waveform::column $data v(vbat)]
    lassign [dict get $settings window] start stop
    set t0 [expr {$edge + $start}]
    set t1 [expr {$edge + $stop}]

    # Check the envelope before the window opens
    set settling [waveform::require_settled $time $rfout $edge $t0 $t1 [dict get $settings floor]]

    # Measure over the window
    set watts [waveform::power $time $rfout $t0 $t1 50]
    set frequency [waveform::frequency $time $rfout $t0 $t1]
    set current [expr {-[waveform::mean $time $supply $t0 $t1]}]
    set product {}
    foreach i $supply v $battery {lappend product [expr {-$i * $v}]}
    set supplyWatts [waveform::mean $time $product $t0 $t1]
    return [dict create \
        dbm [expr {10 * log10($watts / 1e-3)}] \
        watts $watts \
        frequency $frequency \
        current $current \
        supply $supplyWatts \
        supply_carrier [waveform::fundamental $time $supply $frequency $t0 $t1] \
        settle [dict get $settling settle] \
        overshoot_db [dict get $settling overshoot_db]]
}

# Rising enable edges of a run
proc power::edges {data} {
    set pulses [waveform::pulses [waveform::column $data time] [waveform::column $data v(en_pad)]]
    return [lmap pulse $pulses {lindex $pulse 0}]
}

# Largest value of KEY over a dict of bursts, as {name value}
proc power::largest {bursts key} {
    set result {}
    dict for {name burst} $bursts {
        set value [dict get $burst $key]
        if {$result eq "" || $value > [lindex $result 1]} {
            set result [list $name $value]
        }
    }
    if {$result eq ""} {
        error "power: no burst to take the largest $key from"
    }
    return $result
}

# Both ranges of the nominal run and the high range of the pulled run
proc power::measure {nominal pulled {settings {}}} {
    set edges [edges $nominal]
    if {[llength $edges] != 2} {
        error "expected two enable edges, found [llength $edges]"
    }
    lassign $edges highEdge lowEdge
    set bursts [dict create]
    if {[catch {dict set bursts high [burst $nominal $highEdge $settings]} message]} {
        error "high range: $message"
    }
    if {[catch {dict set bursts low [burst $nominal $lowEdge $settings]} message]} {
        error "low range: $message"
    }
    if {[catch {burst $pulled [lindex [edges $pulled] 0] $settings} highPulled]} {
        error "high range, 1 nH supply inductance: $highPulled"
    }
    return [dict create bursts $bursts pulled $highPulled]
}

# Print the figures
proc power::report {figures} {
    set high [dict get $figures bursts high]
    set low [dict get $figures bursts low]
    set pulled [dict get $figures pulled]

    puts "high range, 0.5 nH supply inductance"
    waveform::figure p_high_dbm [format %.2f [dict get $high dbm]]
    waveform::figure freq_ghz [format %.4f [expr {[dict get $high frequency] / 1e9}]]
    waveform::figure idd_high_ma [format %.3f [expr {[dict get $high current] * 1e3}]]
    waveform::figure efficiency_pct [format %.2f [expr {100 * [dict get $high watts] / [dict get $high supply]}]]
    waveform::figure supply_carrier_high_ma [format %.4f [expr {[dict get $high supply_carrier] * 1e3}]]
    waveform::figure settle_high_ns [format %.2f [expr {[dict get $high settle] * 1e9}]]

    puts "low range"
    waveform::figure p_low_dbm [format %.2f [dict get $low dbm]]
    waveform::figure freq_ghz [format %.4f [expr {[dict get $low frequency] / 1e9}]]
    waveform::figure idd_low_ma [format %.3f [expr {[dict get $low current] * 1e3}]]
    waveform::figure supply_carrier_low_ma [format %.4f [expr {[dict get $low supply_carrier] * 1e3}]]
    waveform::figure settle_low_ns [format %.2f [expr {[dict get $low settle] * 1e9}]]

    puts "both ranges"
    lassign [largest [dict get $figures bursts] supply_carrier] range current
    puts "largest carrier current in the supply inductance: $range range"
    waveform::figure supply_carrier_ma [format %.4f [expr {$current * 1e3}]]

    puts "high range, 1 nH supply inductance"
    waveform::figure settle_pulled_ns [format %.2f [expr {[dict get $pulled settle] * 1e9}]]
    set pull [expr {100 * abs([dict get $pulled frequency] / [dict get $high frequency] - 1)}]
    waveform::figure freq_pull_pct [format %.3f $pull]
}

# Load both records from a run folder, measure and print
proc power::main {folder} {
    puts "power: reading records in $folder"
    set nominal [waveform::load [file join $folder power_l0p5n.txt]]
    set pulled [waveform::load [file join $folder power_l1n.txt]]
    report [measure $nominal $pulled]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        waveform::fail power "SIGNOFF_DIR is not set"
    }
    if {[catch {power::main $env(SIGNOFF_DIR)} message]} {
        waveform::fail power $message
    }
}
