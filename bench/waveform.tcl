# Waveform measurements

namespace eval waveform {
    namespace export load run_data mean amplitude frequency power fundamental envelope settle_time settling require_settled start_time crossing pulses figure

    # Power is measured only where the envelope stays within this many dB of
    # its final amplitude
    variable settleBandDb 1.0
}

# Read a wrdata file written with wr_singlescale and wr_vecnames, whose
# first column is SCALE (time, or frequency for an ac run). Lines that begin
# with # ahead of the column names are skipped, for written test records.
proc waveform::load {file {scale time}} {
    if {![file readable $file]} {
        error "waveform: cannot read $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[llength $lines] == 0 && [string index [string trimleft $line] 0] eq "#"} continue
        if {[string trim $line] ne ""} {lappend lines $line}
    }
    if {[llength $lines] < 2} {
        error "waveform: $file holds no data"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne $scale} {
        error "waveform: $file does not start with a $scale column (found '[lindex $names 0]')"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "waveform: $file repeats a column name"
    }
    set count [llength $names]
    foreach name $names {set columns($name) {}}

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "waveform: $file line $number has [llength $fields] fields, expected $count"
        }
        foreach name $names field $fields {
            if {![CheckNumber $field]} {
                error "waveform: $file line $number has a garbled number '$field'"
            }
            lappend columns($name) [expr {double($field)}]
        }
    }

    set result [dict create]
    foreach name $names {dict set result $name $columns($name)}
    CheckTime [dict get $result $scale]
    return $result
}

# Read NAME from the folder of the current signoff run
proc waveform::run_data {name} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "waveform: SIGNOFF_DIR is not set"
    }
    return [load [file join $env(SIGNOFF_DIR) $name]]
}

# Return the column NAME of a loaded file, or fail
proc waveform::column {data name} {
    if {![dict exists $data $name]} {
        error "waveform: no column '$name' (have [dict keys $data])"
    }
    return [dict get $data $name]
}

# Time-weighted mean over T0..T1
proc waveform::mean {time values t0 t1} {
    Window $time $values $t0 $t1
    set sum 0.0
    set n [llength $time]
    for {set i 1} {$i < $n} {incr i} {
        set ta [lindex $time [expr {$i - 1}]]
        set tb [lindex $time $i]
        if {$tb <= $t0 || $ta >= $t1 || $tb == $ta} continue
        set va [lindex $values [expr {$i - 1}]]
        set vb [lindex $values $i]
        set start [expr {max($ta, $t0)}]
        set stop [expr {min($tb, $t1)}]
        set vstart [Interpolate $ta $va $tb $vb $start]
        set vstop [Interpolate $ta $va $tb $vb $stop]
        set sum [expr {$sum + 0.5 * ($vstart + $vstop) * ($stop - $start)}]
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# Per-cycle half peak-to-peak, as a list of {time amplitude}
#
# Cycles run between rising crossings of the window's mean level, so a
# signal that never crosses that level yields no cycles. Peaks are refined by
# a parabola through the three samples around them, which keeps the error
# small with ngspice's adaptive step.
proc waveform::envelope {time values t0 t1} {
    set level [mean $time $values $t0 $t1]
    set edges [Crossings $time $values $level rise $t0 $t1]
    set result {}
    set n [llength $time]
    set i 0
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        while {$i < $n && [lindex $time $i] < $start} {incr i}
        lassign [Extremes $time $values $i $stop] low high i
        lappend result [list [expr {0.5 * ($start + $stop)}] [expr {0.5 * ($high - $low)}]]
    }
    return $result
}

# Mean half peak-to-peak over the whole cycles in T0..T1
proc waveform::amplitude {time values t0 t1} {
    set cycles [envelope $time $values $t0 $t1]
    if {[llength $cycles] == 0} {
        error "waveform: no whole cycle between $t0 and $t1"
    }
    set sum 0.0
    foreach cycle $cycles {set sum [expr {$sum + [lindex $cycle 1]}]}
    return [expr {$sum / [llength $cycles]}]
}

# Frequency in Hz from the rising crossings of the mean level
proc waveform::frequency {time values t0 t1} {
    set level [mean $time $values $t0 $t1]
    set edges [Crossings $time $values $level rise $t0 $t1]
    if {[llength $edges] < 2} {
        error "waveform: fewer than two rising crossings between $t0 and $t1"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Fundamental power in W into RLOAD
#
# The Fourier integral runs over the whole cycles between the first and last
# rising crossings.
proc waveform::power {time values t0 t1 rload} {
    CheckNumberArgument rload $rload
    if {$rload <= 0} {
        error "waveform: load resistance must be positive, got $rload"
    }
    set level [mean $time $values $t0 $t1]
    set edges [Crossings $time $values $level rise $t0 $t1]
    if {[llength $edges] < 2} {
        error "waveform: fewer than two rising crossings between $t0 and $t1"
    }
    set start [lindex $edges 0]
    set stop [lindex $edges end]
    set omega [expr {2.0 * acos(-1) * ([llength $edges] - 1) / ($stop - $start)}]
    set peak [Fourier $time $values $omega $start $stop]
    return [expr {$peak * $peak / (2.0 * $rload)}]
}

# Peak amplitude of the component at FREQUENCY, over the whole periods that
# fit in T0..T1 from T0
proc waveform::fundamental {time values frequency t0 t1} {
    CheckNumberArgument frequency $frequency
    if {$frequency <= 0} {
        error "waveform: frequency must be positive, got $frequency"
    }
    Window $time $values $t0 $t1
    set periods [expr {int(floor(($t1 - $t0) * $frequency * (1 + 1e-12)))}]
    if {$periods < 1} {
        error "waveform: no whole period of $frequency Hz between $t0 and $t1"
    }
    set stop [expr {min($t1, $t0 + $periods / $frequency)}]
    return [Fourier $time $values [expr {2.0 * acos(-1) * $frequency}] $t0 $stop]
}

# Time from TEDGE until the envelope first reaches FRACTION of its final value
#
# The final amplitude is the mean envelope over the last tenth of the window.
# Below FLOOR it is an error, so a carrier that never starts cannot pass on
# the ring of the enable edge.
proc waveform::settle_time {time values tedge tend fraction floor} {
    CheckNumberArgument fraction $fraction
    CheckNumberArgument floor $floor
    if {$fraction <= 0 || $fraction > 1} {
        error "waveform: fraction must lie in (0, 1], got $fraction"
    }
    set cycles [envelope $time $values $tedge $tend]
    set final [EnvelopeMean $cycles [expr {$tend - 0.1 * ($tend - $tedge)}] $tend]
    if {$final eq ""} {
        error "waveform: no whole cycle in the last tenth of $tedge..$tend, so the carrier has not started"
    }
    if {$final < $floor} {
        error "waveform: final amplitude $final is below the floor $floor, so the carrier has not started"
    }

    # Interpolate between the cycle before and the cycle that reaches the target
    set target [expr {$fraction * $final}]
    set previous {}
    foreach cycle $cycles {
        lassign $cycle t amplitude
        if {$amplitude >= $target} {
            if {$previous eq ""} {
                return [expr {$t - $tedge}]
            }
            lassign $previous tp ap
            return [expr {[Interpolate $ap $tp $amplitude $t $target] - $tedge}]
        }
        set previous $cycle
    }
    error "waveform: envelope never reaches $target"
}

# Overshoot and settling of the envelope after an enable edge at TEDGE
#
# Returns a dict of final and peak (V), overshoot_db, and settle (s from
# TEDGE, after which the envelope stays within BAND dB of its final value).
# The final amplitude is the mean envelope over the last tenth of
# TEDGE..TEND. A slow drift can stay inside the band over that tenth alone, so
# the tenth before it must agree within a quarter of the band.
proc waveform::settling {time values tedge tend band floor} {
    CheckNumberArgument band $band
    CheckNumberArgument floor $floor
    if {$band <= 0} {
        error "waveform: settling band must be positive, got $band"
    }
    set cycles [envelope $time $values $tedge $tend]
    set span [expr {0.1 * ($tend - $tedge)}]
    set tail [expr {$tend - $span}]
    set final [EnvelopeMean $cycles $tail $tend]
    if {$final eq ""} {
        error "waveform: no whole cycle in the last tenth of $tedge..$tend, so the carrier has not started"
    }
    if {$final < $floor} {
        error "waveform: final amplitude $final is below the floor $floor, so the carrier has not started"
    }

    # Reject an envelope that still drifts
    set before [EnvelopeMean $cycles [expr {$tail - $span}] $tail]
    if {$before eq "" || $before <= 0} {
        error "waveform: no whole cycle in the second last tenth of $tedge..$tend"
    }
    set drift [expr {20 * log10($final / $before)}]
    if {abs($drift) > 0.25 * $band} {
        error "waveform: the envelope moves [format %.3f $drift] dB over the last two tenths of $tedge..$tend, so it has not settled"
    }

    # Find the last cycle outside the band
    set lower [expr {$final * pow(10, -$band / 20.0)}]
    set upper [expr {$final * pow(10, $band / 20.0)}]
    set peak 0.0
    set last -1
    set index 0
    foreach cycle $cycles {
        set amplitude [lindex $cycle 1]
        set peak [expr {max($peak, $amplitude)}]
        if {$amplitude < $lower || $amplitude > $upper} {set last $index}
        incr index
    }
    if {$last < 0} {
        set settle [expr {[lindex $cycles 0 0] - $tedge}]
    } else {
        lassign [lindex $cycles $last] tp ap
        if {$tp >= $tail || $last == [llength $cycles] - 1} {
            error "waveform: the envelope leaves the $band dB band at [format %.4g $tp] s, inside the last tenth of $tedge..$tend, so it has not settled"
        }
        lassign [lindex $cycles [expr {$last + 1}]] t amplitude
        set edge [expr {$ap > $upper ? $upper : $lower}]
        set settle [expr {[Interpolate $ap $tp $amplitude $t $edge] - $tedge}]
    }
    return [dict create final $final peak $peak \
        overshoot_db [expr {20 * log10($peak / $final)}] settle $settle]
}

# Fail unless the envelope from TEDGE has settled before a window at T0..T1
#
# The settling is taken over TEDGE..T1 within settleBandDb; returns its dict.
proc waveform::require_settled {time values tedge t0 t1 floor} {
    variable settleBandDb
    CheckNumberArgument t0 $t0
    if {$t0 < $tedge || $t0 >= $t1} {
        error "waveform: window $t0..$t1 does not follow the edge at $tedge"
    }
    set result [settling $time $values $tedge $t1 $settleBandDb $floor]
    set settled [expr {$tedge + [dict get $result settle]}]
    if {$settled > $t0} {
        error "waveform: the window starts at [format %.4g $t0] s, before the envelope settles within $settleBandDb dB at [format %.4g $settled] s"
    }
    return $result
}

# Time from TEDGE after which the envelope stays at or above LEVEL until TEND
#
# Only the last rise through LEVEL counts, so the ring of an enable edge that
# dies away is never taken for a start.
proc waveform::start_time {time values tedge tend level} {
    CheckNumberArgument level $level
    set cycles [envelope $time $values $tedge $tend]
    if {[llength $cycles] == 0} {
        error "waveform: no whole cycle between $tedge and $tend, so the carrier has not started"
    }
    if {[lindex $cycles end 1] < $level} {
        error "waveform: envelope ends at [lindex $cycles end 1], below $level, so the carrier has not started"
    }
    set last -1
    set index 0
    foreach cycle $cycles {
        if {[lindex $cycle 1] < $level} {set last $index}
        incr index
    }
    if {$last < 0} {
        return [expr {[lindex $cycles 0 0] - $tedge}]
    }
    lassign [lindex $cycles $last] tp ap
    lassign [lindex $cycles [expr {$last + 1}]] t amplitude
    return [expr {[Interpolate $ap $tp $amplitude $t $level] - $tedge}]
}

# First crossing of LEVEL after T0, in the given direction
proc waveform::crossing {time values level direction t0} {
    if {$direction ni {rise fall}} {
        error "waveform: direction must be rise or fall, got '$direction'"
    }
    CheckNumberArgument level $level
    Window $time $values $t0 [lindex $time end]
    set edges [Crossings $time $values $level $direction $t0 [lindex $time end]]
    if {[llength $edges] == 0} {
        error "waveform: no $direction crossing of $level after $t0"
    }
    return [lindex $edges 0]
}

# Pulses of a logic signal as a list of {rise fall}, at half its highest level
#
# The last fall is empty when the record ends with the signal high.
proc waveform::pulses {time values} {
    Window $time $values [lindex $time 0] [lindex $time end]
    set high [::tcl::mathfunc::max {*}$values]
    if {$high < 0.5} {
        error "waveform: the signal never rises above 0.5 V"
    }
    set level [expr {0.5 * $high}]
    if {[lindex $values 0] >= $level} {
        error "waveform: the signal is high at the start of the record"
    }
    set result {}
    set t [lindex $time 0]
    while {![catch {crossing $time $values $level rise $t} rise]} {
        if {[catch {crossing $time $values $level fall $rise} fall]} {
            lappend result [list $rise {}]
            break
        }
        lappend result [list $rise $fall]
        set t $fall
    }
    return $result
}

# Print why a bench's measurement failed, and exit non-zero
proc waveform::fail {bench message} {
    puts stderr "$bench: $message"
    exit 1
}

# Print a figure for signoff
proc waveform::figure {name value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "waveform: bad figure name '$name'"
    }
    if {![CheckNumber $value]} {
        error "waveform: figure $name has no number ('$value')"
    }
    puts "$name = $value"
}

# Helpers

proc waveform::CheckNumber {text} {
    if {![string is double -strict $text]} {return 0}
    # string is double accepts NaN and Inf, which ngspice writes on failure
    if {[string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {return 0}
    return 1
}

proc waveform::CheckNumberArgument {name value} {
    if {![CheckNumber $value]} {
        error "waveform: $name is not a number ('$value')"
    }
}

proc waveform::CheckTime {time} {
    set previous -Inf
    foreach t $time {
        if {$t < $previous} {
            error "waveform: time runs backwards at $t"
        }
        set previous $t
    }
}

proc waveform::Window {time values t0 t1} {
    if {[llength $time] != [llength $values]} {
        error "waveform: [llength $time] time points against [llength $values] values"
    }
    if {[llength $time] < 2} {
        error "waveform: fewer than two points"
    }
    foreach t $time {
        if {![CheckNumber $t]} {error "waveform: garbled time '$t'"}
    }
    foreach v $values {
        if {![CheckNumber $v]} {error "waveform: garbled value '$v'"}
    }
    CheckNumberArgument t0 $t0
    CheckNumberArgument t1 $t1
    if {$t1 <= $t0} {
        error "waveform: empty window $t0..$t1"
    }
    if {$t0 < [lindex $time 0] || $t1 > [lindex $time end]} {
        error "waveform: window $t0..$t1 lies outside the data [lindex $time 0]..[lindex $time end]"
    }
}

# Peak amplitude at OMEGA over START..STOP
proc waveform::Fourier {time values omega start stop} {
    lassign [Phasor $time $values $omega $start $stop] real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# Complex amplitude at OMEGA over START..STOP, as {real imaginary}, with
# x(t) = real * cos(OMEGA (t - START)) - imaginary * sin(OMEGA (t - START))
#
# Treats the samples as piecewise linear, which is exact for any time step.
proc waveform::Phasor {time values omega start stop} {
    set cosine 0.0
    set sine 0.0
    set n [llength $time]
    for {set i 1} {$i < $n} {incr i} {
        set ta [lindex $time [expr {$i - 1}]]
        set tb [lindex $time $i]
        if {$tb <= $start || $ta >= $stop || $tb == $ta} continue
        set va [lindex $values [expr {$i - 1}]]
        set vb [lindex $values $i]
        set slope [expr {($vb - $va) / ($tb - $ta)}]
        set a [expr {max($ta, $start)}]
        set b [expr {min($tb, $stop)}]
        set v1 [expr {$va + $slope * ($a - $ta)}]
        set v2 [expr {$va + $slope * ($b - $ta)}]
        set x1 [expr {$omega * ($a - $start)}]
        set x2 [expr {$omega * ($b - $start)}]
        set cosine [expr {$cosine + ($v2 * sin($x2) - $v1 * sin($x1)) / $omega
                          + $slope * (cos($x2) - cos($x1)) / ($omega * $omega)}]
        set sine [expr {$sine - ($v2 * cos($x2) - $v1 * cos($x1)) / $omega
                        + $slope * (sin($x2) - sin($x1)) / ($omega * $omega)}]
    }
    set scale [expr {2.0 / ($stop - $start)}]
    return [list [expr {$scale * $cosine}] [expr {-$scale * $sine}]]
}

# Mean amplitude of the envelope cycles centred in T0..T1, or {} if none
proc waveform::EnvelopeMean {cycles t0 t1} {
    set sum 0.0
    set count 0
    foreach cycle $cycles {
        set t [lindex $cycle 0]
        if {$t >= $t0 && $t < $t1} {
            set sum [expr {$sum + [lindex $cycle 1]}]
            incr count
        }
    }
    if {$count == 0} {return {}}
    return [expr {$sum / $count}]
}

proc waveform::Interpolate {xa ya xb yb x} {
    if {$xb == $xa} {return $ya}
    return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
}

# Crossings of LEVEL within T0..T1, linearly interpolated
proc waveform::Crossings {time values level direction t0 t1} {
    set result {}
    set n [llength $time]
    for {set i 1} {$i < $n} {incr i} {
        set ta [lindex $time [expr {$i - 1}]]
        set tb [lindex $time $i]
        if {$tb < $t0 || $ta > $t1} continue
        set va [lindex $values [expr {$i - 1}]]
        set vb [lindex $values $i]
        if {$direction eq "rise"} {
            set crossed [expr {$va < $level && $vb >= $level}]
        } else {
            set crossed [expr {$va > $level && $vb <= $level}]
        }
        if {!$crossed} continue
        set t [Interpolate $va $ta $vb $tb $level]
        if {$t >= $t0 && $t <= $t1} {lappend result $t}
    }
    return $result
}

# Lowest and highest value from sample FIRST up to time STOP, peaks refined
# by a parabola; also returns the index of the first sample after STOP
proc waveform::Extremes {time values first stop} {
    set low Inf
    set high -Inf
    set lowIndex -1
    set highIndex -1
    set n [llength $time]
    for {set i $first} {$i < $n} {incr i} {
        if {[lindex $time $i] > $stop} break
        set v [lindex $values $i]
        if {$v < $low} {set low $v; set lowIndex $i}
        if {$v > $high} {set high $v; set highIndex $i}
    }
    if {$lowIndex < 0} {
        error "waveform: no sample in the cycle ending at $stop"
    }
    set high [Vertex $time $values $highIndex $high]
    set low [Vertex $time $values $lowIndex $low]
    return [list $low $high $i]
}

# Parabola vertex through samples i-1, i, i+1; the sample itself at an end
proc waveform::Vertex {time values i fallback} {
    if {$i < 1 || $i >= [llength $time] - 1} {return $fallback}
    lassign [lrange $time [expr {$i - 1}] [expr {$i + 1}]] x0 x1 x2
    lassign [lrange $values [expr {$i - 1}] [expr {$i + 1}]] y0 y1 y2
    if {$x0 == $x1 || $x1 == $x2} {return $fallback}
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curvature [expr {($d12 - $d01) / ($x2 - $x0)}]
    if {$curvature == 0} {return $fallback}
    # y = y0 + d01 (x - x0) + curvature (x - x0)(x - x1)
    set x [expr {0.5 * ($x0 + $x1) - $d01 / (2.0 * $curvature)}]
    if {$x < $x0 || $x > $x2} {return $fallback}
    return [expr {$y0 + $d01 * ($x - $x0) + $curvature * ($x - $x0) * ($x - $x1)}]
}
