# Detector bench measurement tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass fail skip error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench detector.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc load_case {name} {
    waveform::load [file join $::cases detector_$name.txt]
}

proc columns {data names} {
    lmap name $names {waveform::column $data $name}
}

# Written cases, on a 20 ns clock with edges crossing mid-level at 5.1 ns + k x 20 ns.
# quiet: det - ref is -50 mV with triangles to -30 mV (60 ns) and -40 mV
# (90 ns) inside 25..105 ns and to +10 mV (10 ns) before it, hold - ref is
# +3 mV, and cmp glitches high for 0.4 ns just after the 45 ns edge.
# false: as quiet, with cmp high after the 45 ns and 105 ns edges.
# ramp: det - ref rises at 1 mV/ns from -50 mV (20 ns) to +40 mV (110 ns),
# dips to 30 mV at 130 ns, and cmp goes high after the 85 ns edge. The gate
# carries 0.25 V at 100 MHz from 100 ns to 150 ns.
set settings {quiet {25e-9 105e-9} trip {20e-9 165e-9} ramp {20e-9 165e-9} signal {105e-9 145e-9} cycle 0.5e-9}

# The quiet bench's single record: the quiet case, then the ramp case 140 ns
# later, which keeps the clock on its 20 ns grid
proc combined {} {
    set quiet [load_case quiet]
    set ramp [load_case ramp]
    set result $quiet
    foreach t [lrange [dict get $ramp time] 1 end] \
            det [lrange [dict get $ramp v(det)] 1 end] \
            ref [lrange [dict get $ramp v(ref)] 1 end] \
            cmp [lrange [dict get $ramp v(cmp)] 1 end] \
            clk [lrange [dict get $ramp v(clk)] 1 end] {
        dict lappend result time [expr {$t + 140e-9}]
        dict lappend result v(det) $det
        dict lappend result v(ref) $ref
        dict lappend result v(cmp) $cmp
        dict lappend result v(clk) $clk
        dict lappend result v(xdet.hold) $ref
    }
    return $result
}

# Clock edges and decisions

test edges-rising {clk edges are the rising crossings of mid-level} -body {
    lassign [columns [load_case quiet] {time v(clk)}] time clock
    set edges [detector::edges $time $clock]
    list [llength $edges] [near [lindex $edges 0] 5.1e-9 1e-15] [near [lindex $edges 2] 45.1e-9 1e-15]
} -result {7 1 1}

test sample-interpolates {a value between samples is interpolated} -body {
    lassign [columns [load_case ramp] {time v(det)}] time det
    near [detector::sample $time $det 65.1e-9] 1.1951 1e-12
} -result 1

test sample-outside {a time after the record fails} -body {
    detector::sample {0 1e-9} {0 1} 2e-9
} -returnCodes error -match glob -result {*outside the record*}

test decisions-quiet {a glitch just after an edge is not a decision} -body {
    lassign [columns [load_case quiet] {time v(clk) v(cmp)}] time clock cmp
    set decisions [detector::decisions $time $clock $cmp 25e-9 105e-9]
    list [lmap decision $decisions {lindex $decision 1}] [near [lindex $decisions 0 0] 25.1e-9 1e-15]
} -result {{0 0 0 0} 1}

test decisions-false {one high decision inside the window and one after it} -body {
    lassign [columns [load_case false] {time v(clk) v(cmp)}] time clock cmp
    set decisions [detector::decisions $time $clock $cmp 25e-9 105e-9]
    list [lmap decision $decisions {lindex $decision 1}] [detector::count $decisions 1] [detector::count $decisions 0]
} -result {{0 1 0 0} 1 3}

test decisions-no-clock {a clock that never rises fails} -body {
    lassign [columns [load_case quiet] {time v(cmp)}] time cmp
    detector::decisions $time [lmap t $time {expr {0.0}}] $cmp 25e-9 105e-9
} -returnCodes error -match glob -result {*clk never rises*}

test decisions-clock-stops {a clock that stops inside the window fails} -body {
    lassign [columns [load_case quiet] {time v(clk) v(cmp)}] time clock cmp
    set stopped [lmap t $time v $clock {expr {$t > 60e-9 ? 0.0 : $v}}]
    detector::decisions $time $stopped $cmp 25e-9 105e-9
} -returnCodes error -match glob -result {*clk stops*}

test decisions-unread {an edge whose decision the record cannot hold fails} -body {
    lassign [columns [load_case quiet] {time v(clk) v(cmp)}] time clock cmp
    detector::decisions $time $clock $cmp 25e-9 126e-9
} -returnCodes error -match glob -result {*record ends before*}

# Worst over a window

test extreme-max-first {the highest value is found when it comes first} -body {
    detector::extreme {0 1 2 3 4} {0 3 1 2 0} 0.5 3.5 max
} -result 3

test extreme-max-second {the highest value is found when it comes second} -body {
    detector::extreme {0 1 2 3 4} {0 2 1 3 0} 0.5 3.5 max
} -result 3

test extreme-min-first {the lowest value is found when it comes first} -body {
    detector::extreme {0 1 2 3 4} {5 1 4 2 5} 0.5 3.5 min
} -result 1

test extreme-min-second {the lowest value is found when it comes second} -body {
    detector::extreme {0 1 2 3 4} {5 2 4 1 5} 0.5 3.5 min
} -result 1

test extreme-window-end {a peak cut by the window counts at the window's end} -body {
    detector::extreme {0 1 2 3 4} {0 0 4 0 0} 0 1.5 max
} -result 2.0

test extreme-quiet {only the triangles inside the window count} -body {
    set data [load_case quiet]
    lassign [columns $data {time v(det) v(ref)}] time det ref
    near [detector::extreme $time [detector::difference $det $ref] 25e-9 105e-9 max] -0.030 1e-12
} -result 1

# Trip point

test trip-ramp {the trip point lies between the first high decision and the low one before it} -body {
    lassign [columns [load_case ramp] {time v(det) v(ref) v(clk) v(cmp)}] time det ref clock cmp
    set decisions [detector::decisions $time $clock $cmp 20e-9 165e-9]
    lassign [detector::trip $time [detector::difference $det $ref] $decisions 0.5e-9] low high
    list [near $low -4.65e-3 1e-9] [near $high 15.35e-3 1e-9]
} -result {1 1}

test trip-no-high {a ramp with no high decision fails} -body {
    lassign [columns [load_case quiet] {time v(det) v(ref) v(clk) v(cmp)}] time det ref clock cmp
    set decisions [detector::decisions $time $clock $cmp 25e-9 105e-9]
    detector::trip $time [detector::difference $det $ref] $decisions 0.5e-9
} -returnCodes error -result {detector: no high decision on the ramp}

test trip-starts-high {a ramp whose first decision is high fails} -body {
    lassign [columns [load_case false] {time v(det) v(ref) v(clk) v(cmp)}] time det ref clock cmp
    set decisions [detector::decisions $time $clock $cmp 45e-9 105e-9]
    detector::trip $time [detector::difference $det $ref] $decisions 0.5e-9
} -returnCodes error -match glob -result {*is already high}

# Figures

proc mismatches {figures expected} {
    set result {}
    foreach {name value} $expected {
        if {![near [dict get $figures $name] $value 0.01]} {
            lappend result "$name [dict get $figures $name], expected $value"
        }
    }
    return $result
}

test signal-figures {every figure of the carrier ramp} -body {
    set figures [detector::signal [load_case ramp] $settings]
    set result [mismatches $figures {
        signal_margin_mv 24.65 trip_mv 5.35 trip_step_mv 20.0 gate_amplitude_mv 250.0
    }]
    lappend result [dict get $figures missed_decisions]
} -result {0}

test quiet-figures {every figure of the quiet record, tripped on the ramp} -body {
    set figures [detector::quiet [load_case quiet] [load_case ramp] $settings]
    set result [mismatches $figures {
        quiet_margin_mv 35.35 threshold_mv 49.625 offset_mv -2.35 trip_mv 5.35 trip_step_mv 20.0
    }]
    lappend result [dict get $figures false_decisions]
} -result {0}

test quiet-one-record {one record holding the quiet window and the trip ramp gives the same figures} -body {
    set record [combined]
    set figures [detector::quiet $record $record [dict replace $settings trip {160e-9 305e-9}]]
    set result [mismatches $figures {
        quiet_margin_mv 35.35 threshold_mv 49.625 offset_mv -2.35 trip_mv 5.35 trip_step_mv 20.0
    }]
    lappend result [dict get $figures false_decisions]
} -result {0}

test quiet-false {one false decision is counted} -body {
    dict get [detector::quiet [load_case false] [load_case ramp] $settings] false_decisions
} -result 1

test signal-missed {a low decision in the signal window is a missed one} -body {
    set ramp [load_case ramp]
    set low [lmap t [dict get $ramp time] v [dict get $ramp v(cmp)] {
        expr {$t > 126e-9 && $t < 146e-9 ? 0.0 : $v}
    }]
    dict set ramp v(cmp) $low
    dict get [detector::signal $ramp $settings] missed_decisions
} -result 1

test quiet-no-trip {a quiet record whose trip window never trips fails} -body {
    detector::quiet [load_case quiet] [load_case quiet] [dict replace $settings trip {25e-9 105e-9}]
} -returnCodes error -result {detector: no high decision on the ramp}

test report-figures {figures print as name = number} -body {
    detector::report [detector::signal [load_case ramp] $settings]
} -match regexp -output {^signal_margin_mv = 24\.6500\nmissed_decisions = 0\ntrip_mv = 5\.3500\ntrip_step_mv = 20\.0000\ngate_amplitude_mv = 250\.0000\n$}

test report-quiet-figures {quiet figures print as name = number} -body {
    detector::report [detector::quiet [load_case quiet] [load_case ramp] $settings]
} -match regexp -output {^quiet_margin_mv = 35\.3500\nfalse_decisions = 0\nthreshold_mv = 49\.6250\noffset_mv = -2\.3500\ntrip_mv = 5\.3500\ntrip_step_mv = 20\.0000\n$}

# Missing or garbled input

test garbled {a garbled number fails} -body {
    load_case garbled
} -returnCodes error -match glob -result {*garbled number*}

test missing-column {a ramp record without cmp fails} -body {
    detector::signal [load_case no_cmp] $settings
} -returnCodes error -match glob -result {*no column 'v(cmp)'*}

test missing-column-trip {a trip record without cmp fails} -body {
    detector::quiet [load_case quiet] [load_case no_cmp] $settings
} -returnCodes error -match glob -result {*no column 'v(cmp)'*}

test missing-column-hold {a quiet record without the hold node fails} -body {
    detector::quiet [load_case ramp] [load_case ramp] $settings
} -returnCodes error -match glob -result {*no column 'v(xdet.hold)'*}

test missing-file {a run folder without the quiet record fails} -body {
    set folder [makeDirectory detector_empty]
    set status [catch {detector::main quiet $folder} message]
    removeDirectory detector_empty
    list $status [string match "*cannot read*detector_quiet.txt" $message]
} -result {1 1}

test missing-file-signal {a run folder without the ramp record fails} -body {
    set folder [makeDirectory detector_empty]
    set status [catch {detector::main signal $folder} message]
    removeDirectory detector_empty
    list $status [string match "*cannot read*detector_ramp.txt" $message]
} -result {1 1}

test unknown-bench {a bench other than signal or quiet fails} -body {
    detector::main ramp [file join $root tests cases]
} -returnCodes error -match glob -result {*must be signal or quiet*}

test script-fails-without-bench {the post script exits non-zero without its bench argument} -body {
    set status [catch {exec env SIGNOFF_DIR=$cases tclsh [file join $root bench detector.tcl] 2>@1} message]
    list $status [string match "*signal or quiet*" $message]
} -result {1 1}

test script-fails-without-records {the post script exits non-zero when its records are missing} -body {
    set folder [makeDirectory detector_empty]
    set result {}
    foreach bench {signal quiet} {
        lappend result [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root bench detector.tcl] $bench 2>@1} message]
        lappend result [string match "*cannot read*" $message]
    }
    removeDirectory detector_empty
    set result
} -result {1 1 1 1}

test script-fails-on-short-records {the post script exits non-zero when its windows lie outside the records} -body {
    set folder [makeDirectory detector_short]
    file copy [file join $cases detector_quiet.txt] [file join $cases detector_ramp.txt] $folder
    set result {}
    foreach bench {signal quiet} {
        lappend result [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root bench detector.tcl] $bench 2>@1} message]
        lappend result [string match "*outside*" $message]
    }
    removeDirectory detector_short
    set result
} -result {1 1 1 1}

cleanupTests
