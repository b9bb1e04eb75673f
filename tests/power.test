# Power bench measurement tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench power.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Record of two bursts, high range from 2.1 ns and low range from 62.1 ns
#
# Each burst is a dict of envelope (expression of x, the time from its edge),
# frequency, supply (carrier current in vsup, A peak) and dc (supply current,
# A). en_pad falls at 52 ns. Steps of 1 to 10 ps follow a fixed sequence.
proc record {high low span} {
    set pi [expr {acos(-1)}]
    set seed 2468
    set result [dict create time {} v(rfout) {} i(vsup) {} v(vbat) {} v(en_pad) {}]
    set t 0.0
    while {$t <= $span} {
        set rfout 0.0
        set supply 0.0
        set enable [expr {($t >= 2.2e-9 && $t < 52e-9) || $t >= 62.2e-9 ? 1.8 : 0.0}]
        foreach burst [list $high $low] edge {2.1e-9 62.1e-9} stop {52e-9 1} {
            set x [expr {$t - $edge}]
            if {$x < 0 || $t >= $stop} continue
            set phase [expr {2 * $pi * [dict get $burst frequency] * $x}]
            set rfout [expr "([dict get $burst envelope]) * sin($phase)"]
            set supply [expr {-[dict get $burst dc] + [dict get $burst supply] * sin($phase + 0.8)}]
        }
        dict lappend result time $t
        dict lappend result v(rfout) $rfout
        dict lappend result i(vsup) $supply
        dict lappend result v(vbat) 1.8
        dict lappend result v(en_pad) $enable
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set t [expr {$t + 1e-12 * (1 + ($seed >> 16) % 10)}]
    }
    return $result
}

proc burst {amplitude supply {envelope {}}} {
    if {$envelope eq ""} {
        set envelope "$amplitude * (1 - exp(-\$x / 1e-9))"
    }
    dict create envelope $envelope frequency 2.4e9 supply $supply dc 6e-3
}

# Windows of 30 to 48 ns from each edge
set settings {window {30e-9 48e-9}}

# High range of 0.2 V and 0.7 mA in the supply, low range of 0.06 V and 0.4 mA
set highFirst [record [burst 0.2 0.7e-3] [burst 0.06 0.4e-3] 112e-9]
# The same with 0.4 mA in the high range and 0.9 mA in the low range
set lowFirst [record [burst 0.2 0.4e-3] [burst 0.06 0.9e-3] 112e-9]

# Figures of each range

test power-known {output power and frequency of each range} -body {
    set figures [power::measure $highFirst $highFirst $settings]
    list [near [dict get $figures bursts high dbm] [expr {10 * log10(0.2 * 0.2 / 100 / 1e-3)}] 0.02] \
        [near [dict get $figures bursts low dbm] [expr {10 * log10(0.06 * 0.06 / 100 / 1e-3)}] 0.02] \
        [near [dict get $figures bursts high frequency] 2.4e9 1e6] \
        [near [dict get $figures bursts high current] 6e-3 1e-5]
} -result {1 1 1 1}

test supply-carrier-each {carrier current in the supply of each range} -body {
    set figures [power::measure $highFirst $highFirst $settings]
    list [near [dict get $figures bursts high supply_carrier] 0.7e-3 5e-6] \
        [near [dict get $figures bursts low supply_carrier] 0.4e-3 5e-6]
} -result {1 1}

test supply-carrier-high-larger {the larger current is taken when the high range has it} -body {
    lassign [power::largest [dict get [power::measure $highFirst $highFirst $settings] bursts] supply_carrier] range value
    list $range [near $value 0.7e-3 5e-6]
} -result {high 1}

test supply-carrier-low-larger {the larger current is taken when the low range has it} -body {
    lassign [power::largest [dict get [power::measure $lowFirst $lowFirst $settings] bursts] supply_carrier] range value
    list $range [near $value 0.9e-3 5e-6]
} -result {low 1}

test settle-each {each range reports when its envelope settled} -body {
    set figures [power::measure $highFirst $highFirst $settings]
    set expected [expr {1e-9 * log(1 / (1 - pow(10, -0.05)))}]
    list [near [dict get $figures bursts high settle] $expected 0.5e-9] \
        [near [dict get $figures bursts low settle] $expected 0.5e-9]
} -result {1 1}

test report-figures {the report prints the largest supply current once} -body {
    power::report [power::measure $lowFirst $lowFirst $settings]
} -match regexp -output {\nsupply_carrier_ma = 0\.(89[89]|90[01])\d\n}

# Windows on an unsettled envelope

test window-in-overshoot {a high range still 3.5 dB over its final amplitude at the window start fails} -body {
    set late [burst 0.2 0.7e-3 {$x < 32e-9 ? 0.3 * (1 - exp(-$x / 1e-9)) : 0.2 + 0.1 * exp(-($x - 32e-9) / 0.5e-9)}]
    power::measure [record $late [burst 0.06 0.4e-3] 112e-9] $highFirst $settings
} -returnCodes error -match glob -result {high range: *before the envelope settles within 1.0 dB*}

test window-never-settles {a low range whose envelope swings to the end fails} -body {
    set swinging [burst 0.06 0.4e-3 {0.06 * (1 + 0.25 * sin(2 * acos(-1) * 100e6 * $x))}]
    power::measure [record [burst 0.2 0.7e-3] $swinging 112e-9] $highFirst $settings
} -returnCodes error -match glob -result {low range: *has not settled*}

test pulled-in-overshoot {the run with 1 nH is held to the same rule} -body {
    set late [burst 0.2 0.7e-3 {$x < 32e-9 ? 0.3 * (1 - exp(-$x / 1e-9)) : 0.2 + 0.1 * exp(-($x - 32e-9) / 0.5e-9)}]
    power::measure $highFirst [record $late [burst 0.06 0.4e-3] 112e-9] $settings
} -returnCodes error -match glob -result {high range, 1 nH supply inductance: *before the envelope settles*}

# Missing or garbled input

test missing-supply {a record without i(vsup) fails} -body {
    power::measure [dict remove $highFirst i(vsup)] $highFirst $settings
} -returnCodes error -match glob -result {*no column 'i(vsup)'*}

test garbled-supply {a garbled supply current fails} -body {
    set garbled $highFirst
    dict set garbled i(vsup) [lreplace [dict get $garbled i(vsup)] 4000 4000 nan]
    power::measure $garbled $highFirst $settings
} -returnCodes error -match glob -result {*garbled value 'nan'*}

test one-edge {a record with one enable edge fails} -body {
    set single [dict map {name column} $highFirst {lrange $column 0 5000}]
    power::measure $single $highFirst $settings
} -returnCodes error -match glob -result {*expected two enable edges, found 1*}

test script-missing-records {the post script exits non-zero when its records are missing} -body {
    set folder [makeDirectory power_empty]
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root bench power.tcl] 2>@1} message]
    removeDirectory power_empty
    list $status [string match "*cannot read*power_l0p5n.txt*" $message]
} -result {1 1}

cleanupTests
