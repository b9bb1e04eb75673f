# Yield bench judgement tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench yield.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Record of EXPRESSION of x (time from the enable edge at 2.1 ns) up to SPAN
#
# en_pad rises from 2 ns to 2.2 ns, and the steps of 2 to 20 ps follow a
# fixed linear congruential sequence in place of ngspice's adaptive step.
proc record {expression span} {
    set w [expr {2 * acos(-1) * 2.4e9}]
    set seed 4321
    set time {}
    set rfout {}
    set enable {}
    set t 0.0
    while {$t <= $span} {
        set x [expr {$t - 2.1e-9}]
        lappend time $t
        lappend rfout [expr {$x < 0 ? 0.0 : [expr $expression] * sin($w * $x)}]
        lappend enable [expr {$t < 2e-9 ? 0.0 : ($t > 2.2e-9 ? 1.62 : 1.62 * ($t - 2e-9) / 0.2e-9)}]
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set t [expr {$t + 2e-12 * (1 + ($seed >> 16) % 10)}]
    }
    dict create time $time v(rfout) $rfout v(en_pad) $enable
}

# Write a record as ngspice's wrdata does
proc write_record {file data} {
    set channel [open $file w]
    puts $channel [join [dict keys $data] "  "]
    set columns [dict values $data]
    for {set i 0} {$i < [llength [lindex $columns 0]]} {incr i} {
        puts $channel [join [lmap column $columns {format %.8e [lindex $column $i]}] "  "]
    }
    close $channel
}

set tau 1e-9

# Started carriers

test short-record-start {a 40 ns record with a carrier of 60 mV, tau 1 ns, starts at -tau ln(1 - 0.398 / 0.6)} -body {
    set result [yield::judge [record {0.06 * (1 - exp(-$x / $::tau))} 42e-9]]
    list [near [dict get $result start] [expr {-$tau * log(1 - 0.0398 / 0.06)}] 0.3e-9] \
        [near [dict get $result record] 39.9e-9 0.1e-9] [near [dict get $result final] 0.06 1e-3]
} -result {1 1 1}

test long-record-late-start {a 200 ns record whose carrier grows from 100 ns starts late} -body {
    set result [yield::judge [record {$x < 100e-9 ? 0.0 : 0.06 * (1 - exp(-($x - 100e-9) / $::tau))} 203e-9]]
    list [near [dict get $result start] [expr {100e-9 - $tau * log(1 - 0.0398 / 0.06)}] 0.3e-9] \
        [near [dict get $result record] 200e-9 1e-12]
} -result {1 1}

# Samples that do not start

test not-started {a sample whose enable ring dies away fails} -body {
    yield::judge [record {0.2 * exp(-$x / 3e-9)} 203e-9]
} -returnCodes error -match glob -result {no start within 200 ns: *has not started*}

test weak-carrier {a carrier that settles at 30 mV fails} -body {
    yield::judge [record {0.03 * (1 - exp(-$x / $::tau))} 203e-9]
} -returnCodes error -match glob -result {no start within 200 ns: *has not started*}

test dies-late {a carrier that starts and dies before the end of the record fails} -body {
    yield::judge [record {$x < 150e-9 ? 0.06 : 0.06 * exp(-($x - 150e-9) / 5e-9)} 203e-9]
} -returnCodes error -match glob -result {no start within 200 ns: *has not started*}

test short-record-growing {a 40 ns record that ends on a growing carrier does not show a start} -body {
    yield::judge [record {0.04 + 0.001 * $x / 1e-9} 42e-9]
} -returnCodes error -match glob -result {no settled carrier at the end of the 39.9 ns record: *has not settled*}

test start-after-limit {a start after 200 ns is not seen} -body {
    yield::judge [record {$x < 205e-9 ? 0.0 : 0.06} 230e-9]
} -returnCodes error -match glob -result {no start within 200 ns: *has not started*}

test start-unsettled-at-limit {a start too late to settle within 200 ns fails} -body {
    yield::judge [record {$x < 195e-9 ? 0.0 : 0.06} 230e-9]
} -returnCodes error -match glob -result {no settled carrier at the end of the 200.0 ns record: *}

# Missing or garbled input

test missing-column {a record without en_pad fails} -body {
    yield::judge [dict remove [record {0.06} 10e-9] v(en_pad)]
} -returnCodes error -match glob -result {*no column 'v(en_pad)'*}

test script-not-started {the post script exits non-zero on a sample that does not start} -body {
    set folder [makeDirectory yield_not_started]
    write_record [file join $folder yield.txt] [record {0.2 * exp(-$x / 3e-9)} 203e-9]
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root bench yield.tcl] 2>@1} message]
    removeDirectory yield_not_started
    list $status [string match "*no start within 200 ns*" $message] [string match "*start_ns*" $message]
} -result {1 1 0}

test script-started {the post script prints the start of a started sample} -body {
    set folder [makeDirectory yield_started]
    write_record [file join $folder yield.txt] [record {0.06 * (1 - exp(-$x / $::tau))} 42e-9]
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $root bench yield.tcl] 2>@1]
    removeDirectory yield_started
    regexp -line {^start_ns = (\S+)$} $output -> start
    near $start [expr {-1e9 * $tau * log(1 - 0.0398 / 0.06)}] 0.3
} -result 1

test script-missing-record {the post script exits non-zero without its record} -body {
    set folder [makeDirectory yield_empty]
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root bench yield.tcl] 2>@1} message]
    removeDirectory yield_empty
    list $status [string match "*cannot read*yield.txt*" $message]
} -result {1 1}

test script-garbled-record {the post script exits non-zero on a garbled record} -body {
    set folder [makeDirectory yield_garbled]
    set data [record {0.06 * (1 - exp(-$x / $::tau))} 42e-9]
    dict set data v(rfout) [lreplace [dict get $data v(rfout)] 500 500 x]
    set channel [open [file join $folder yield.txt] w]
    puts $channel "time  v(rfout)  v(en_pad)"
    foreach t [dict get $data time] v [dict get $data v(rfout)] e [dict get $data v(en_pad)] {
        puts $channel "$t  $v  $e"
    }
    close $channel
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root bench yield.tcl] 2>@1} message]
    removeDirectory yield_garbled
    list $status [string match "*garbled number 'x'*" $message]
} -result {1 1}

cleanupTests
