# Power and loop gain with the isolated p-well junction
#
# Usage: tclsh bench/well_junction.tcl POWER_RUNS LOOPGAIN_RUNS
#
# Prints the power bench's figures of every run under POWER_RUNS and the
# low-range loop gain of every run under LOOPGAIN_RUNS, and exits non-zero
# when a figure is missing or misses the specification's limit.

namespace eval junction {
    # The specification's limits as figure, least and most
    variable limits {
        p_high_dbm {-6 {}}
        p_low_dbm {-18 -10}
        gain_low {1.5 {}}
    }

    # The project's aim for p_high at slow_hot at each reference current,
    # printed beside the figure and not judged
    variable aims {100u -4 90u -5}
}

# Figures of a log's "name = value" lines, each name under the heading of
# its section (high range, low range), since the power bench prints
# freq_ghz in both
proc junction::figures {log} {
    if {![file readable $log]} { error "no log $log" }
    set f [open $log]
    set text [read $f]
    close $f
    set section ""
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(high range|low range|both ranges)} $line -> heading]} {
            set section $heading
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set result $name $value
            if {$section ne ""} { dict set result "$section $name" $value }
        }
    }
    return $result
}

# Judge a figure against its limit: returns "met" or the miss
proc junction::judge {name value} {
    variable limits
    lassign [dict get $limits $name] least most
    if {$least ne "" && $value < $least} { return "under $least: FAIL" }
    if {$most ne "" && $value > $most} { return "over $most: FAIL" }
    return "met"
}

# Runs of one bench, as the folder name's corner and iref and the folder
proc junction::runs {folder bench} {
    set result {}
    foreach run [lsort [glob -nocomplain -type d [file join $folder spec $bench *]]] {
        if {![regexp {^(.+)_iref_(.+)$} [file tail $run] -> corner iref]} {
            error "run folder [file tail $run] names no iref"
        }
        lappend result $corner $iref $run
    }
    if {![llength $result]} { error "no $bench runs under $folder" }
    return $result
}

proc junction::main {power loopgain} {
    variable aims
    set failed 0

    # Power bench
    foreach {corner iref run} [runs $power power] {
        set log [file join $run post.log]
        if {[catch {figures $log} found] || ![dict exists $found "high range p_high_dbm"] || ![dict exists $found "low range p_low_dbm"]} {
            puts "well-junction: power at $corner, iref $iref: no figures in $log: FAIL"
            set failed 1
            continue
        }
        set high [dict get $found "high range p_high_dbm"]
        set low [dict get $found "low range p_low_dbm"]
        set verdictHigh [judge p_high_dbm $high]
        set verdictLow [judge p_low_dbm $low]
        if {$verdictHigh ne "met" || $verdictLow ne "met"} { set failed 1 }
        set aim ""
        if {$corner eq "slow_hot" && [dict exists $aims $iref]} {
            set target [dict get $aims $iref]
            set aim [format ", aim %g dBm %s" $target [expr {$high >= $target ? "reached" : "not reached"}]]
        }
        puts "well-junction: power at $corner, iref $iref"
        puts [format "  p_high %.2f dBm, %s%s" $high $verdictHigh $aim]
        puts [format "  p_low %.2f dBm, %s" $low $verdictLow]
        puts [format "  frequency %s GHz high range, %s GHz low range" \
            [dict get $found "high range freq_ghz"] [dict get $found "low range freq_ghz"]]
        puts [format "  efficiency %s %%, high range" [dict get $found "high range efficiency_pct"]]
    }

    # Loop gain
    foreach {corner iref run} [runs $loopgain loopgain_well] {
        set log [file join $run run.log]
        if {[catch {figures $log} found] || ![dict exists $found gain_low]} {
            puts "well-junction: loop gain at $corner, iref $iref: no gain_low in $log: FAIL"
            set failed 1
            continue
        }
        set gain [dict get $found gain_low]
        set verdict [judge gain_low $gain]
        if {$verdict ne "met"} { set failed 1 }
        puts [format "well-junction: loop gain at %s, iref %s: low range %.3f at %.4f GHz, %s" \
            $corner $iref $gain [dict get $found fzero_low_ghz] $verdict]
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh bench/well_junction.tcl POWER_RUNS LOOPGAIN_RUNS"
        exit 1
    }
    if {[catch {junction::main {*}$argv} failed]} {
        puts stderr "well-junction: $failed"
        exit 1
    }
    exit $failed
}
