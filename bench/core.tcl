# Core bench measurements

source [file join [file dirname [file normalize [info script]]] power.tcl]

namespace eval core {
    # The last 58 ns of a 120 ns burst. The high range settles within 1 dB in
    # about 25 ns, and power::burst fails when it has not settled by then.
    variable settings [dict create window {60e-9 118e-9}]
}

# Figures of the one high-range burst of a record
proc core::measure {data} {
    variable settings
    set edges [power::edges $data]
    if {[llength $edges] != 1} {
        error "expected one enable edge, found [llength $edges]"
    }
    return [power::burst $data [lindex $edges 0] $settings]
}

# Measure the record of a run folder and print its figures
proc core::main {folder} {
    puts "core: reading the record in $folder"
    set high [measure [waveform::load [file join $folder core.txt]]]
    puts "high range"
    waveform::figure p_high_dbm [format %.2f [dict get $high dbm]]
    waveform::figure freq_ghz [format %.4f [expr {[dict get $high frequency] / 1e9}]]
    waveform::figure idd_high_ma [format %.3f [expr {[dict get $high current] * 1e3}]]
    waveform::figure settle_high_ns [format %.2f [expr {[dict get $high settle] * 1e9}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        waveform::fail core "SIGNOFF_DIR is not set"
    }
    if {[catch {core::main $env(SIGNOFF_DIR)} message]} {
        waveform::fail core $message
    }
}
