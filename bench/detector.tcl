# Detector bench measurements

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval detector {
    # Windows of the decks' stimuli, in seconds. In the detector bench the
    # carrier ramps from 20 ns to 1020 ns and the record ends at 1412 ns. In
    # the quiet bench the quiet window ends at 412 ns, a current into det
    # ramps from 430 ns to 830 ns, and the record ends at 832 ns. Decisions
    # come every 20 ns from 5 ns.
    variable windows [dict create \
        quiet {45e-9 405e-9} \
        trip {425e-9 825e-9} \
        ramp {30e-9 1405e-9} \
        signal {1065e-9 1405e-9} \
        cycle [expr {1 / 2.39e9}]]
}

# Elementwise difference of two equal-length lists
proc detector::difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "detector: [llength $first] values against [llength $second]"
    }
    set result {}
    foreach a $first b $second {lappend result [expr {$a - $b}]}
    return $result
}

# Value at time T, linearly interpolated
proc detector::sample {time values t} {
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        error "detector: time $t lies outside the record [lindex $time 0]..[lindex $time end]"
    }
    set i [lsearch -sorted -real -bisect $time $t]
    if {$i >= [llength $time] - 1} {
        return [lindex $values end]
    }
    set ta [lindex $time $i]
    set tb [lindex $time $i+1]
    set va [lindex $values $i]
    if {$tb == $ta} {return $va}
    return [expr {$va + ([lindex $values $i+1] - $va) * ($t - $ta) / ($tb - $ta)}]
}

# Lowest (min) or highest (max) value over T0..T1, window ends interpolated
proc detector::extreme {time values t0 t1 which} {
    if {$which ni {min max}} {
        error "detector: extreme takes min or max, got '$which'"
    }
    if {[llength $time] != [llength $values]} {
        error "detector: [llength $time] time points against [llength $values] values"
    }
    if {$t1 <= $t0} {
        error "detector: empty window $t0..$t1"
    }
    set result [sample $time $values $t0]
    set end [sample $time $values $t1]
    set result [expr {$which eq "min" ? min($result, $end) : max($result, $end)}]
    foreach t $time v $values {
        if {$t <= $t0} continue
        if {$t >= $t1} break
        set result [expr {$which eq "min" ? min($result, $v) : max($result, $v)}]
    }
    return $result
}

# Rising crossings of half the clock's high level, over the whole record
proc detector::edges {time clock} {
    set high [::tcl::mathfunc::max {*}$clock]
    if {$high < 0.5} {
        error "detector: clk never rises above 0.5 V"
    }
    set level [expr {0.5 * $high}]
    set result {}
    set ta [lindex $time 0]
    set va [lindex $clock 0]
    foreach tb [lrange $time 1 end] vb [lrange $clock 1 end] {
        if {$va < $level && $vb >= $level} {
            lappend result [expr {$ta + ($tb - $ta) * ($level - $va) / ($vb - $va)}]
        }
        set ta $tb
        set va $vb
    }
    return $result
}

# Decisions of the clk edges in T0..T1, as a list of {edge high}
#
# Each decision is read from cmp halfway between its clk edge and the next,
# where the latch has long settled and the next decision has not started.
# cmp is high above half the clock's high level.
proc detector::decisions {time clock cmp t0 t1} {
    if {$t0 < [lindex $time 0] || $t1 > [lindex $time end]} {
        error "detector: window $t0..$t1 lies outside the record [lindex $time 0]..[lindex $time end]"
    }
    set all [edges $time $clock]
    set starts {}
    foreach edge $all {
        if {$edge >= $t0 && $edge < $t1} {lappend starts $edge}
    }
    if {[llength $starts] < 2} {
        error "detector: fewer than two clk edges between $t0 and $t1"
    }

    # Reject a clock that stops inside the window
    set periods {}
    foreach a [lrange $starts 0 end-1] b [lrange $starts 1 end] {lappend periods [expr {$b - $a}]}
    set longest [expr {1.5 * [::tcl::mathfunc::min {*}$periods]}]
    foreach gap [list {*}$periods [expr {[lindex $starts 0] - $t0}] [expr {$t1 - [lindex $starts end]}]] {
        if {$gap > $longest} {
            error "detector: clk stops for [format %.3g $gap] s between $t0 and $t1"
        }
    }

    # Read each decision
    set level [expr {0.5 * [::tcl::mathfunc::max {*}$clock]}]
    set result {}
    set index [lsearch -exact -real $all [lindex $starts 0]]
    foreach edge $starts {
        set next [lindex $all [incr index]]
        if {$next eq ""} {
            error "detector: the record ends before the decision of the clk edge at $edge can be read"
        }
        lappend result [list $edge [expr {[sample $time $cmp [expr {0.5 * ($edge + $next)}]] > $level}]]
    }
    return $result
}

# Number of decisions in a list that are high (1) or low (0)
proc detector::count {decisions high} {
    set result 0
    foreach decision $decisions {
        if {[lindex $decision 1] == $high} {incr result}
    }
    return $result
}

# Input difference at the first high decision and at the low one before it
#
# Each is the mean over one carrier cycle from its clk edge, so the carrier's
# ripple on det drops out. Returns {low high}.
proc detector::trip {time difference decisions cycle} {
    set index 0
    foreach decision $decisions {
        if {[lindex $decision 1]} break
        incr index
    }
    if {$index == [llength $decisions]} {
        error "detector: no high decision on the ramp"
    }
    if {$index == 0} {
        error "detector: the first decision on the ramp, at [lindex $decisions 0 0], is already high"
    }
    set result {}
    foreach decision [lrange $decisions $index-1 $index] {
        set edge [lindex $decision 0]
        lappend result [waveform::mean $time $difference $edge [expr {$edge + $cycle}]]
    }
    return $result
}

# Trip point of the comparator from a rising input difference, as {low high}
proc detector::trip_points {record window cycle} {
    set time [waveform::column $record time]
    set difference [difference [waveform::column $record v(det)] [waveform::column $record v(ref)]]
    lassign $window start stop
    set decisions [decisions $time [waveform::column $record v(clk)] [waveform::column $record v(cmp)] $start $stop]
    return [trip $time $difference $decisions $cycle]
}

# Figures with the weakest carrier, from the carrier ramp, in mV or as counts
proc detector::signal {ramp {settings {}}} {
    variable windows
    set settings [dict merge $windows $settings]
    lassign [dict get $settings signal] signalStart signalStop
    lassign [trip_points $ramp [dict get $settings ramp] [dict get $settings cycle]] tripLow tripHigh

    # Read the held carrier after the ramp
    set time [waveform::column $ramp time]
    set rampDifference [difference [waveform::column $ramp v(det)] [waveform::column $ramp v(ref)]]
    set signalDecisions [decisions $time [waveform::column $ramp v(clk)] [waveform::column $ramp v(cmp)] \
        $signalStart $signalStop]
    set signalLowest [extreme $time $rampDifference $signalStart $signalStop min]
    set gate [waveform::amplitude $time [waveform::column $ramp v(coil)] $signalStart $signalStop]

    set tripPoint [expr {0.5 * ($tripLow + $tripHigh)}]
    return [dict create \
        signal_margin_mv [expr {1e3 * ($signalLowest - $tripPoint)}] \
        missed_decisions [count $signalDecisions 0] \
        trip_mv [expr {1e3 * $tripPoint}] \
        trip_step_mv [expr {1e3 * ($tripHigh - $tripLow)}] \
        gate_amplitude_mv [expr {1e3 * $gate}]]
}

# Figures with no carrier, in mV or as counts
#
# The trip point comes from the rise of TRIPRECORD over the trip window; the
# quiet bench writes one record that holds both windows.
proc detector::quiet {quiet tripRecord {settings {}}} {
    variable windows
    set settings [dict merge $windows $settings]
    lassign [dict get $settings quiet] quietStart quietStop
    lassign [trip_points $tripRecord [dict get $settings trip] [dict get $settings cycle]] tripLow tripHigh

    # Read the quiet window
    set time [waveform::column $quiet time]
    set reference [waveform::column $quiet v(ref)]
    set quietDifference [difference [waveform::column $quiet v(det)] $reference]
    set held [difference [waveform::column $quiet v(xdet.hold)] $reference]
    set quietDecisions [decisions $time [waveform::column $quiet v(clk)] \
        [waveform::column $quiet v(cmp)] $quietStart $quietStop]
    set quietHighest [extreme $time $quietDifference $quietStart $quietStop max]
    set quietMean [waveform::mean $time $quietDifference $quietStart $quietStop]
    set heldMean [waveform::mean $time $held $quietStart $quietStop]

    set tripPoint [expr {0.5 * ($tripLow + $tripHigh)}]
    return [dict create \
        quiet_margin_mv [expr {1e3 * ($tripPoint - $quietHighest)}] \
        false_decisions [count $quietDecisions 1] \
        threshold_mv [expr {-1e3 * $quietMean}] \
        offset_mv [expr {1e3 * ($heldMean - $tripPoint)}] \
        trip_mv [expr {1e3 * $tripPoint}] \
        trip_step_mv [expr {1e3 * ($tripHigh - $tripLow)}]]
}

# Print the figures
proc detector::report {figures} {
    dict for {name value} $figures {
        if {[string match *_decisions $name]} {
            waveform::figure $name $value
        } else {
            waveform::figure $name [format %.4f $value]
        }
    }
}

# Load the bench's record from a run folder, measure and print
proc detector::main {bench folder} {
    switch -- $bench {
        signal {
            puts "detector: reading the carrier ramp in $folder"
            report [signal [waveform::load [file join $folder detector_ramp.txt]]]
        }
        quiet {
            puts "detector: reading the quiet record in $folder"
            set record [waveform::load [file join $folder detector_quiet.txt]]
            report [quiet $record $record]
        }
        default {
            error "detector: the bench must be signal or quiet, got '$bench'"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "detector: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[llength $argv] != 1} {
        puts stderr "detector: give the bench, signal or quiet"
        exit 1
    }
    if {[catch {detector::main [lindex $argv 0] $env(SIGNOFF_DIR)} message]} {
        puts stderr $message
        exit 1
    }
}
