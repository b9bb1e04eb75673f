# Carrier bench measurements

source [file join [file dirname [file normalize [info script]]] power.tcl]

namespace eval carrier {
    # Limits of a passing burst, in seconds
    variable t90Limit 150e-9
    variable readyRiseLimit 300e-9
    variable readyFallLimit 200e-9
    # Floor of the final amplitude: -18 dBm into 50 ohm, peak
    variable floor 0.0398
    variable burstCount 3
}

# Enable bursts as a list of {rise fall}
proc carrier::bursts {time enable} {
    set result [waveform::pulses $time $enable]
    if {[lindex $result end 1] eq ""} {
        error "carrier: en rises at [lindex $result end 0] and never falls"
    }
    return $result
}

# First time in T0..T1 at which VALUES is at or above LEVEL, or {} if never
proc carrier::first_high {time values level t0 t1} {
    if {[Sample $time $values $t0] >= $level} {
        return $t0
    }
    if {[catch {waveform::crossing $time $values $level rise $t0} t] || $t > $t1} {
        return {}
    }
    return $t
}

# Power into 50 ohm and frequency over the power bench's window after the
# en edge at RISE, once the envelope has settled
proc carrier::settled {time rfout rise fall} {
    variable floor
    lassign [dict get $power::settings window] start stop
    set t0 [expr {$rise + $start}]
    set t1 [expr {$rise + $stop}]
    if {$t1 > $fall} {
        error [format "en falls %.1f ns after it rises, before the window ends" [expr {1e9 * ($fall - $rise)}]]
    }
    waveform::require_settled $time $rfout $rise $t0 $t1 $floor
    set watts [waveform::power $time $rfout $t0 $t1 50]
    return [dict create dbm [expr {10 * log10($watts / 1e-3)}] frequency [waveform::frequency $time $rfout $t0 $t1]]
}

# Judge every burst of a loaded record; returns a list of dicts
#
# Keys: rise, fall (en edges), amplitude (final, V), t90 and t50 (from the en
# edge), ready_rise (from the en edge), ready_fall (from the falling en edge),
# lead (ready_rise less t50), dbm and frequency (settled, or unsettled with
# the reason), pass (0 or 1) and reasons. Keys whose figure could not be
# taken are left out. The settled power and frequency are printed for
# comparison with the power bench and do not judge the burst.
proc carrier::judge {data} {
    variable t90Limit
    variable readyRiseLimit
    variable readyFallLimit
    variable floor

    set time [waveform::column $data time]
    set rfout [waveform::column $data v(rfout)]
    set enable [waveform::column $data v(en)]
    set ready [waveform::column $data v(ready)]
    foreach name {v(rfout) v(en) v(ready)} values [list $rfout $enable $ready] {
        if {[llength $values] != [llength $time]} {
            error "carrier: column $name has [llength $values] points against [llength $time] times"
        }
    }
    set level [expr {0.5 * [::tcl::mathfunc::max {*}$enable]}]
    set bursts [bursts $time $enable]

    set results {}
    foreach burst $bursts {
        lassign $burst rise fall
        set result [dict create rise $rise fall $fall]
        set reasons {}

        # carrier: final amplitude, 90% and half-amplitude times
        if {[catch {waveform::amplitude $time $rfout [expr {$fall - 0.1 * ($fall - $rise)}] $fall} amplitude]} {
            set amplitude 0.0
        }
        dict set result amplitude $amplitude
        if {[catch {settled $time $rfout $rise $fall} figures]} {
            dict set result unsettled $figures
        } else {
            set result [dict merge $result $figures]
        }
        set t50 {}
        if {[catch {waveform::settle_time $time $rfout $rise $fall 0.9 $floor} t90]} {
            lappend reasons "carrier never starts ($t90)"
        } else {
            dict set result t90 $t90
            set t50 [waveform::settle_time $time $rfout $rise $fall 0.5 $floor]
            dict set result t50 $t50
            if {$t90 > $t90Limit} {
                lappend reasons [format "t90 of %.1f ns is over %.0f ns" [expr {1e9 * $t90}] [expr {1e9 * $t90Limit}]]
            }
        }

        # ready: first high time within the burst, counting a level held from before
        set readyOn [first_high $time $ready $level $rise $fall]
        if {$readyOn eq ""} {
            lappend reasons "ready never rises"
        } else {
            set readyRise [expr {$readyOn - $rise}]
            dict set result ready_rise $readyRise
            if {$readyRise > $readyRiseLimit} {
                lappend reasons [format "ready rises %.1f ns after en, over %.0f ns" [expr {1e9 * $readyRise}] [expr {1e9 * $readyRiseLimit}]]
            }
            if {$t50 ne ""} {
                dict set result lead [expr {$readyRise - $t50}]
                if {$readyRise < $t50} {
                    lappend reasons [format "ready is high %.1f ns before the carrier reaches half amplitude" [expr {1e9 * ($t50 - $readyRise)}]]
                }
            }
        }

        # ready must be low within the fall limit after en falls
        if {[Sample $time $ready $fall] < $level} {
            set readyLow $fall
        } elseif {[catch {waveform::crossing $time $ready $level fall $fall} readyLow]} {
            set readyLow {}
        }
        if {$readyLow eq ""} {
            lappend reasons "ready does not fall after en falls"
        } else {
            set readyFall [expr {$readyLow - $fall}]
            dict set result ready_fall $readyFall
            if {$readyFall > $readyFallLimit} {
                lappend reasons [format "ready falls %.1f ns after en, over %.0f ns" [expr {1e9 * $readyFall}] [expr {1e9 * $readyFallLimit}]]
            }
        }

        dict set result reasons $reasons
        dict set result pass [expr {[llength $reasons] == 0}]
        lappend results $result
    }
    return $results
}

# Value of VALUES at time T, linearly interpolated
proc carrier::Sample {time values t} {
    set n [llength $time]
    for {set i 1} {$i < $n} {incr i} {
        set tb [lindex $time $i]
        if {$tb >= $t} {
            set ta [lindex $time [expr {$i - 1}]]
            return [waveform::Interpolate $ta [lindex $values [expr {$i - 1}]] $tb [lindex $values $i] $t]
        }
    }
    error "carrier: time $t lies after the record"
}

# Print the figures of judged bursts
proc carrier::report {results} {
    set passed 0
    set leads {}
    set index 0
    foreach result $results {
        incr index
        set reasons [dict get $result reasons]
        if {[dict get $result pass]} {
            incr passed
            puts "burst $index passes"
        } else {
            puts "burst $index fails: [join $reasons {; }]"
        }
        waveform::figure burst${index}_amplitude_mv [format %.2f [expr {1e3 * [dict get $result amplitude]}]]
        foreach {key name scale} {t90 t90_ns 1e9 t50 half_ns 1e9 ready_rise ready_rise_ns 1e9 ready_fall ready_fall_ns 1e9} {
            if {[dict exists $result $key]} {
                waveform::figure burst${index}_$name [format %.2f [expr {$scale * [dict get $result $key]}]]
            }
        }
        if {[dict exists $result dbm]} {
            waveform::figure burst${index}_power_dbm [format %.2f [dict get $result dbm]]
            waveform::figure burst${index}_freq_ghz [format %.4f [expr {[dict get $result frequency] / 1e9}]]
        } else {
            puts "burst $index has no settled power: [dict get $result unsettled]"
        }
        if {[dict exists $result lead]} {lappend leads [dict get $result lead]}
    }
    waveform::figure bursts_ok $passed
    if {[llength $leads] > 0} {
        waveform::figure ready_lead_ns [format %.2f [expr {1e9 * [::tcl::mathfunc::min {*}$leads]}]]
    }
    return $passed
}

# Load, judge and report one record, which must hold the bench's bursts
proc carrier::main {file} {
    variable burstCount
    set data [waveform::load $file]
    set results [judge $data]
    if {[llength $results] != $burstCount} {
        error "carrier: found [llength $results] bursts in $file, expected $burstCount"
    }
    report $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "carrier: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {carrier::main [file join $env(SIGNOFF_DIR) carrier.txt]} message]} {
        puts stderr $message
        exit 1
    }
}
