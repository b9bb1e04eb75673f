# Carrier burst judgement tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench carrier.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc judge_case {name} {
    carrier::judge [waveform::load [file join $::cases carrier_$name.txt]]
}

# Build a record in memory from bursts of {rise fall final tau readyOn readyOff}
#
# The carrier runs at 250 MHz sampled every 0.5 ns, grows as 1 - exp(-t/tau)
# from its en edge and dies in 3 ns after en falls. ready is high from readyOn
# to readyOff (absolute times, {} for never).
proc record {bursts span} {
    set pi [expr {acos(-1)}]
    set time {}
    set rfout {}
    set enable {}
    set ready {}
    for {set k 0} {$k * 0.5e-9 <= $span} {incr k} {
        set t [expr {$k * 0.5e-9}]
        set v 0.0
        set en 0.0
        set r 0.0
        foreach burst $bursts {
            lassign $burst rise fall final tau readyOn readyOff
            if {$t >= $rise && $t < $fall} {
                set v [expr {$final * (1 - exp(-($t - $rise) / $tau)) * sin(2 * $pi * 250e6 * ($t - $rise) + 0.3)}]
                set en 1.8
            } elseif {$t >= $fall && $t < $fall + 30e-9} {
                set v [expr {$final * (1 - exp(-($fall - $rise) / $tau)) * exp(-($t - $fall) / 3e-9) * sin(2 * $pi * 250e6 * ($t - $rise) + 0.3)}]
            }
            if {$readyOn ne "" && $t >= $readyOn && ($readyOff eq "" || $t < $readyOff)} {
                set r 1.8
            }
        }
        lappend time $t
        lappend rfout $v
        lappend enable $en
        lappend ready $r
    }
    dict create time $time v(rfout) $rfout v(en) $enable v(ready) $ready
}

# Written cases (tests/cases/carrier_cases.tcl): en 20-180 ns, 0.15 V, tau
# 20 ns, so t50 = 13.9 ns and t90 = 46.1 ns from the true edge (the en
# crossing is read 0.25 ns early). Linear interpolation between 8 samples a
# cycle reads the power 0.45 dB under the -6.48 dBm of 0.15 V.

test good-passes {a good burst passes with its known times} -body {
    set result [lindex [judge_case good] 0]
    list [dict get $result pass] \
        [near [dict get $result t90] 46.3e-9 1e-9] \
        [near [dict get $result t50] 14.1e-9 1e-9] \
        [near [dict get $result ready_rise] 80e-9 0.5e-9] \
        [near [dict get $result ready_fall] 2e-9 0.5e-9] \
        [near [dict get $result amplitude] 0.15 0.003]
} -result {1 1 1 1 1 1}

test good-settled {a good burst gives its settled power and frequency} -body {
    set result [lindex [judge_case good] 0]
    list [near [dict get $result dbm] -6.93 0.05] [near [dict get $result frequency] 250e6 0.5e6]
} -result {1 1}

test good-report {a good burst prints its figures and one pass} -body {
    carrier::report [judge_case good]
} -match regexp -output {burst 1 passes\nburst1_amplitude_mv = 149\.\d+\nburst1_t90_ns = 46\.\d+\nburst1_half_ns = 14\.\d+\nburst1_ready_rise_ns = 80\.00\nburst1_ready_fall_ns = 2\.00\nburst1_power_dbm = -6\.9\d\nburst1_freq_ghz = 0\.2500\nbursts_ok = 1\nready_lead_ns = 65\.\d+\n} -result 1

test ready-early {ready high before half amplitude fails, with a negative lead} -body {
    set result [lindex [judge_case ready_early] 0]
    list [dict get $result pass] [near [dict get $result lead] -9.1e-9 0.5e-9] \
        [string match "*before the carrier reaches half amplitude*" [dict get $result reasons]]
} -result {0 1 1}

test ready-late {ready rising 310 ns after en fails} -body {
    set result [lindex [judge_case ready_late] 0]
    list [dict get $result pass] [near [dict get $result ready_rise] 310e-9 0.5e-9] \
        [string match "*over 300 ns*" [dict get $result reasons]]
} -result {0 1 1}

test ready-stuck {ready that never falls after en fails} -body {
    set result [lindex [judge_case ready_stuck] 0]
    list [dict get $result pass] [dict exists $result ready_fall] [dict get $result reasons]
} -result {0 0 {{ready does not fall after en falls}}}

test no-start {a carrier that only rings fails and prints no t90} -body {
    set result [lindex [judge_case no_start] 0]
    list [dict get $result pass] [dict exists $result t90] \
        [string match "*carrier never starts*" [dict get $result reasons]]
} -result {0 0 1}

test no-start-report {no t90 figure is printed for a carrier that never starts} -body {
    carrier::report [judge_case no_start]
} -match regexp -output {^burst 1 fails: [^\n]+\nburst1_amplitude_mv = [0-9.]+\nburst1_ready_fall_ns = 0\.00\nburst 1 has no settled power: [^\n]*not started\nbursts_ok = 0\n$} -result 0

# Cases built in memory

test slow-start {a carrier reaching 90% after 176 ns fails} -body {
    set data [record {{20e-9 380e-9 0.15 80e-9 300e-9 382e-9}} 480e-9]
    set result [lindex [carrier::judge $data] 0]
    list [dict get $result pass] [near [dict get $result t90] 176e-9 2e-9] \
        [string match "*t90 of*over 150 ns*" [dict get $result reasons]]
} -result {0 1 1}

test short-burst {a burst that ends before the power window ends passes and has no settled power} -body {
    set data [record {{20e-9 140e-9 0.15 20e-9 100e-9 142e-9}} 240e-9]
    set result [lindex [carrier::judge $data] 0]
    list [dict get $result pass] [dict exists $result dbm] [dict get $result unsettled]
} -result {1 0 {en falls 120.0 ns after it rises, before the window ends}}

test late-settling {a burst still growing when the power window opens has no settled power} -body {
    set data [record {{20e-9 180e-9 0.15 60e-9 120e-9 182e-9}} 280e-9]
    set result [lindex [carrier::judge $data] 0]
    list [dict get $result pass] [dict exists $result dbm] [string match "*before the envelope settles*" [dict get $result unsettled]]
} -result {1 0 1}

test ready-carried-over {ready held from the previous burst fails the next one} -body {
    set data [record {{20e-9 380e-9 0.15 20e-9 100e-9 {}} {410e-9 770e-9 0.15 20e-9 {} {}}} 860e-9]
    set results [carrier::judge $data]
    set second [lindex $results 1]
    list [llength $results] [dict get [lindex $results 0] pass] [dict get $second pass] \
        [near [dict get $second ready_rise] 0 1e-12] [near [dict get $second lead] -14.1e-9 1e-9]
} -result {2 0 0 1 1}

test lead-least-first {ready_lead_ns is the least lead when it comes first} -body {
    set data [record {{20e-9 380e-9 0.15 20e-9 45e-9 382e-9} {410e-9 770e-9 0.15 20e-9 465e-9 772e-9}} 860e-9]
    carrier::report [carrier::judge $data]
} -match regexp -output {ready_lead_ns = 10\.9\d\n$} -result 2

test lead-least-second {ready_lead_ns is the least lead when it comes second} -body {
    set data [record {{20e-9 380e-9 0.15 20e-9 65e-9 382e-9} {410e-9 770e-9 0.15 20e-9 435e-9 772e-9}} 860e-9]
    carrier::report [carrier::judge $data]
} -match regexp -output {ready_lead_ns = 10\.9\d\n$} -result 2

# Missing or garbled input

test garbled {a garbled number fails} -body {
    judge_case garbled
} -returnCodes error -match glob -result {*garbled number*}

test missing-column {a record without ready fails} -body {
    judge_case no_ready
} -returnCodes error -match glob -result {*no column 'v(ready)'*}

test missing-file {a missing record fails} -body {
    carrier::main [file join $cases carrier_absent.txt]
} -returnCodes error -match glob -result {*cannot read*}

test wrong-count {a record with one burst where three are expected fails} -body {
    carrier::main [file join $cases carrier_good.txt]
} -returnCodes error -result "carrier: found 1 bursts in [file join $cases carrier_good.txt], expected 3"

test en-never-falls {an en that never falls fails} -body {
    set data [record {{20e-9 900e-9 0.15 20e-9 100e-9 {}}} 480e-9]
    carrier::judge $data
} -returnCodes error -match glob -result {*never falls*}

test script-fails-without-record {the post script exits non-zero when its record is missing} -body {
    set dir [makeDirectory carrier_empty]
    set status [catch {exec env SIGNOFF_DIR=$dir tclsh [file join $root bench carrier.tcl] 2>@1} message]
    removeDirectory carrier_empty
    list $status [string match "*cannot read*" $message]
} -result {1 1}

cleanupTests
