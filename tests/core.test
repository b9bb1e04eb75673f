# Core bench measurement tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench core.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Record of one burst from an edge at 2.1 ns, 122 ns long
#
# ENVELOPE is an expression of x, the time from the edge. A second enable
# pulse from 100 ns is added when TWICE is set. Steps of 1 to 10 ps follow a
# fixed sequence.
proc record {envelope {twice 0}} {
    set pi [expr {acos(-1)}]
    set seed 1357
    set result [dict create time {} v(rfout) {} i(vsup) {} v(vbat) {} v(en_pad) {}]
    set t 0.0
    while {$t <= 122e-9} {
        set x [expr {$t - 2.1e-9}]
        set phase [expr {2 * $pi * 2.4e9 * $x}]
        set rfout [expr {$x < 0 ? 0.0 : [expr $envelope] * sin($phase)}]
        set enable [expr {$t >= 2.2e-9 && !($twice && $t >= 90e-9 && $t < 100e-9) ? 1.8 : 0.0}]
        dict lappend result time $t
        dict lappend result v(rfout) $rfout
        dict lappend result i(vsup) [expr {-7e-3 + 0.5e-3 * sin($phase)}]
        dict lappend result v(vbat) 1.8
        dict lappend result v(en_pad) $enable
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set t [expr {$t + 1e-12 * (1 + ($seed >> 16) % 10)}]
    }
    return $result
}

# 0.2 V at rfout, settled within a few ns
set steady [record {0.2 * (1 - exp(-$x / 1e-9))}]

test core-known {power, frequency and current of a settled 0.2 V burst} -body {
    set high [core::measure $steady]
    list [near [dict get $high dbm] [expr {10 * log10(0.2 * 0.2 / 100 / 1e-3)}] 0.02] \
        [near [dict get $high frequency] 2.4e9 1e6] \
        [near [dict get $high current] 7e-3 1e-5]
} -result {1 1 1}

test core-half-amplitude {half the amplitude reads 6 dB less} -body {
    set full [dict get [core::measure $steady] dbm]
    set half [dict get [core::measure [record {0.1 * (1 - exp(-$x / 1e-9))}]] dbm]
    near [expr {$full - $half}] 6.02 0.05
} -result 1

test core-overshoot {a burst 2.3 dB above its final level until 70 ns fails} -body {
    core::measure [record {0.2 * ($x < 70e-9 ? 1.3 : 1.0)}]
} -returnCodes error -match glob -result {*before the envelope settles*}

test core-two-edges {a record with two enable edges fails} -body {
    core::measure [record {0.2} 1]
} -returnCodes error -match glob -result {*found 2*}

test core-missing-column {a record without the supply current fails} -body {
    core::measure [dict remove $steady i(vsup)]
} -returnCodes error -match glob -result {*i(vsup)*}

test core-missing-file {a run folder without the record fails} -body {
    core::main [file join [temporaryDirectory] no_such_folder]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
