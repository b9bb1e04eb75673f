# Yield bench measurement

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval yield {
    # Start level: -18 dBm into 50 ohm, peak
    variable level 0.0398
    variable limit 200e-9
}

# Start time from the enable edge, judged on whatever record the deck wrote
#
# The carrier must reach the start level, stay above it to the end of the
# record, and end settled. The record may stop before the limit, when its
# end already shows a steady carrier, or run to it.
proc yield::judge {data} {
    variable level
    variable limit
    set time [waveform::column $data time]
    set rfout [waveform::column $data v(rfout)]
    set edge [lindex [waveform::pulses $time [waveform::column $data v(en_pad)]] 0 0]
    set tend [expr {min($edge + $limit, [lindex $time end])}]
    if {[catch {waveform::start_time $time $rfout $edge $tend $level} start]} {
        error "no start within [format %.0f [expr {1e9 * $limit}]] ns: $start"
    }
    if {[catch {
        waveform::settling $time $rfout $edge $tend $waveform::settleBandDb $level
    } settling]} {
        error "no settled carrier at the end of the [format %.1f [expr {1e9 * ($tend - $edge)}]] ns record: $settling"
    }
    return [dict create start $start record [expr {$tend - $edge}] final [dict get $settling final]]
}

# Load the record from a run folder, judge and print
proc yield::main {folder} {
    puts "yield: reading the record in $folder"
    set result [judge [waveform::load [file join $folder yield.txt]]]
    puts "yield: record of [format %.1f [expr {1e9 * [dict get $result record]}]] ns from the enable edge"
    waveform::figure final_mv [format %.2f [expr {1e3 * [dict get $result final]}]]
    waveform::figure start_ns [format %.2f [expr {1e9 * [dict get $result start]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        waveform::fail yield "SIGNOFF_DIR is not set"
    }
    if {[catch {yield::main $env(SIGNOFF_DIR)} message]} {
        waveform::fail yield $message
    }
}
