# Well stack forward voltages
#
# Usage: tclsh bench/well_stack.tcl decks OUTDIR WELL LIMIT
#        tclsh bench/well_stack.tcl stamp STAMP OUTPUT
#        tclsh bench/well_stack.tcl record RUNS WELL LIMIT STATUS STAMP OUTPUT
#
# The first form copies the junction benches of layout/well.tcl in OUTDIR so
# that they save the well stack's nodes, the start-up copy with the kit's
# junctions biased at LIMIT. The second, run before the benches, writes the
# date, the commit and the changed files other than the record OUTPUT to
# STAMP. The third measures the runs under RUNS and writes the record OUTPUT.
# STATUS is the exit status of the signoff run.

source [file join [file dirname [file normalize [info script]]] waveform.tcl]
source [file join [file dirname [file normalize [info script]]] stamp.tcl]

namespace eval stack {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Junctions as name, label, p side and n side; 0 is the substrate (vss)
    variable junctions {
        pwell_sa "p-well to segment A's source (sa)" v(xcore.pwell) v(xcore.sa)
        pwell_sb "p-well to segment B's source (sb)" v(xcore.pwell) v(xcore.sb)
        pwell_vdd "p-well to the drains (vdd)" v(xcore.pwell) v(vdd)
        pwell_dnwell "p-well to deep n-well" v(xcore.pwell) v(xcore.dnwell)
        dnwell_substrate "deep n-well to substrate (vss)" 0 v(xcore.dnwell)
    }

    variable saved {v(range_pad) v(vdd) v(xcore.sa) v(xcore.sb) v(xcore.pwell) v(xcore.dnwell)}

    # The high range's start-up and overshoot are judged apart over the
    # first 100 ns after its enable edge
    variable overshoot 100e-9

    variable states {"en low" "high range, first 100 ns" "high range, after 100 ns" "low range"}

    # Records of each bench copy, with the label of the run
    variable records {
        stack_power power_l0p5n.txt "power"
        stack_power power_l1n.txt "power, 1 nH supply"
        stack_startup startup.txt "startup"
    }

    variable corners {slow_hot fast_cold slow_hot_high_supply typical_high_supply}
}

# Copy a bench so that its save and wrdata lines carry the well's nodes.
# With PARAMS, the copy also holds the kit's junctions of
# bench/well_diodes.spice and prints their currents at the end.
proc stack::deck {bench {params {}}} {
    variable saved
    if {![file readable $bench]} { error "stack: no bench $bench" }
    set f [open $bench]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set saves 0
    set writes 0
    set copy {}
    foreach line $lines {
        if {[regexp {^\s*save\s} $line]} {
            append line " $saved"
            if {[llength $params]} { append line " i(vjunction_pwell) i(vjunction_dnwell) i(vjunction_segment)" }
            incr saves
        } elseif {[regexp {^\s*wrdata\s} $line]} {
            append line " $saved"
            incr writes
        } elseif {[llength $params] && [regexp {^\.control\s*$} $line]} {
            set values [join [lmap {name value} $params {string cat $name = $value}]]
            lappend copy "* kit junctions at the forward-voltage limit, apart from the core" \
                ".param $values" ".include bench/well_diodes.spice" ""
        } elseif {[llength $params] && [regexp {^\.endc\s*$} $line]} {
            lappend copy "" "* currents of the kit junctions at the limit" "op"
            foreach name {pwell dnwell segment} figure {pwell_dnwell_ua dnwell_substrate_ua segment_ua} {
                lappend copy "let $figure = -i(vjunction_$name) * 1e6" "print $figure"
            }
        }
        lappend copy $line
    }
    if {$saves != 1 || $writes < 1} {
        error "stack: $bench has $saves save lines and $writes wrdata lines, expected one save and at least one wrdata"
    }
    if {[llength $params] && ![regexp {\nprint segment_ua\n} [join $copy \n]]} {
        error "stack: $bench has no .control and .endc lines for the kit junctions"
    }
    lset copy 0 "[lindex $copy 0], saving the well stack's nodes"
    return [join $copy \n]
}

# Sample by sample difference of two columns; 0 stands for the substrate
proc stack::forward {data p n} {
    set time [waveform::column $data time]
    set zero [lrepeat [llength $time] 0.0]
    set high [expr {$p eq "0" ? $zero : [waveform::column $data $p]}]
    set low [expr {$n eq "0" ? $zero : [waveform::column $data $n]}]
    return [lmap a $high b $low {expr {$a - $b}}]
}

# State of every sample, from the enable and range pads
proc stack::states {data} {
    variable overshoot
    variable states
    lassign $states low first after lowRange
    set time [waveform::column $data time]
    set enable [waveform::column $data v(en_pad)]
    set range [waveform::column $data v(range_pad)]
    set enableLevel [expr {0.5 * max(0.0, [tcl::mathfunc::max {*}$enable])}]
    set rangeLevel [expr {0.5 * max(0.0, [tcl::mathfunc::max {*}$range])}]
    set result {}
    set wasOn 0
    set edge [lindex $time 0]
    foreach t $time e $enable r $range {
        set on [expr {$e > $enableLevel && $enableLevel > 0}]
        if {$on && !$wasOn} { set edge $t }
        set wasOn $on
        if {!$on} {
            lappend result $low
        } elseif {$r > $rangeLevel && $rangeLevel > 0} {
            lappend result [expr {$t - $edge <= $overshoot ? $first : $after}]
        } else {
            lappend result $lowRange
        }
    }
    return $result
}

# Largest forward voltage of every junction in every state of one record,
# as junction -> state -> {volts time}
proc stack::largest {data} {
    variable junctions
    set states [states $data]
    set time [waveform::column $data time]
    set result [dict create]
    foreach {name label p n} $junctions {
        set best [dict create]
        foreach t $time v [forward $data $p $n] state $states {
            if {![dict exists $best $state] || $v > [lindex [dict get $best $state] 0]} {
                dict set best $state [list $v $t]
            }
        }
        dict set result $name $best
    }
    return $result
}

# Measure every record of every corner under RUNS
proc stack::measure {runs} {
    variable records
    variable corners
    set result {}
    foreach corner $corners {
        foreach {bench file label} $records {
            set path [file join $runs spec $bench $corner $file]
            if {![file readable $path]} { error "stack: no record $path" }
            puts "stack: reading $bench at $corner ($file)"
            set data [waveform::load $path]
            lappend result [dict create bench $label corner $corner largest [largest $data]]
        }
    }
    return $result
}

# Largest current of each kit junction at the limit over the start-up runs,
# as name -> {microamperes corner}
proc stack::diode_currents {runs} {
    variable corners
    set result [dict create]
    foreach corner $corners {
        set log [file join $runs spec stack_startup $corner run.log]
        if {![file readable $log]} { error "stack: no log $log" }
        set f [open $log]
        set text [read $f]
        close $f
        foreach name {pwell_dnwell_ua segment_ua dnwell_substrate_ua} {
            if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
                error "stack: no $name in $log"
            }
            if {![dict exists $result $name] || $value > [lindex [dict get $result $name] 0]} {
                dict set result $name [list $value $corner]
            }
        }
    }
    return $result
}

# Overall largest of each junction, with where it was found
proc stack::worst {measured} {
    variable junctions
    set result [dict create]
    foreach {name label p n} $junctions {
        set best {}
        foreach run $measured {
            dict for {state item} [dict get $run largest $name] {
                lassign $item volts time
                if {$best eq "" || $volts > [dict get $best volts]} {
                    set best [dict create volts $volts time $time state $state \
                        bench [dict get $run bench] corner [dict get $run corner]]
                }
            }
        }
        dict set result $name $best
    }
    return $result
}

proc stack::write {measured currents estimate est limit status stamp output} {
    variable junctions
    variable states
    lassign [stamp::read $stamp stack] date commit dirty
    set worst [worst $measured]
    set failed 0

    set out {}
    lappend out "Generated by make well-stack (bench/well_stack.tcl). Do not edit."
    lappend out ""
    lappend out "# Well stack forward voltages"
    lappend out ""
    lappend out "The split device sits in an isolated p-well tapped to sa, inside a deep n-well"
    lappend out "on vdd, in the p substrate on vss. The runs below use the merged extraction with"
    lappend out "the p-well and deep n-well paths inserted and the kit's junction model between"
    lappend out "them (layout/well.tcl), so the p-well's own node (behind pwell_ohm) and the deep"
    lappend out "n-well's own node (behind dnwell_ohm) are seen. A junction's forward voltage is"
    lappend out "its p side less its n side, and a negative figure means that it stays reversed."
    lappend out ""
    lappend out "The runs were made with `signoff sim bench/well.toml stack_power stack_startup`"
    lappend out "at slow_hot, fast_cold, slow_hot_high_supply (slow_hot at 1.98 V) and"
    lappend out "typical_high_supply (typical at 1.98 V) on $date, on commit $commit$dirty."
    lappend out "The benches are copies of the power and start-up benches that also save the"
    lappend out "well's nodes. The well estimate was read from $estimate:"
    lappend out ""
    foreach comment [dict get $est comments] { lappend out "> $comment" }
    lappend out ""
    lappend out "| pwell_area_um2 | pwell_perimeter_um | pwell_ohm | dnwell_ohm | dnwell_area_um2 | dnwell_perimeter_um |"
    lappend out "|---|---|---|---|---|---|"
    lappend out "| [join [lmap name $well::names {format %g [dict get $est $name]}] { | }] |"
    lappend out ""
    lappend out "## Limit"
    lappend out ""
    set most [tcl::mathfunc::max {*}[lmap {name item} $currents {lindex $item 0}]]
    lappend out [format "No junction may be forward biased by more than %g V. At that voltage the" $limit]
    lappend out "kit's junction models carry the currents below (the start-up copy at each"
    lappend out [format "corner, largest shown), at most %.2f%% of one tail leg's 3.5 mA." [expr {100 * $most * 1e-6 / 3.5e-3}]]
    lappend out ""
    lappend out "| Junction | Kit model | Current at the limit, uA | Corner |"
    lappend out "|---|---|---|---|"
    foreach {name label model} {
        pwell_dnwell_ua "p-well to deep n-well, drawn area and perimeter" pw2dn
        segment_ua "Segment A's source and drain to its body" nfet_01v8
        dnwell_substrate_ua "Deep n-well to substrate, drawn area and perimeter" ps2dn
    } {
        lassign [dict get $currents $name] value corner
        lappend out [format "| %s | %s | %.3f | %s |" $label $model $value $corner]
    }
    lappend out ""
    lappend out "## Results"
    lappend out ""
    lappend out "| Junction | Largest forward voltage, V | Where (bench, corner, state, time) | Limit, V | Status |"
    lappend out "|---|---|---|---|---|"
    foreach {name label p n} $junctions {
        set best [dict get $worst $name]
        set volts [dict get $best volts]
        set met [expr {$volts <= $limit}]
        if {!$met} { set failed 1 }
        lappend out [format "| %s | %.3f | %s, %s, %s, at %.2f ns | %g | %s |" $label $volts \
            [dict get $best bench] [dict get $best corner] [dict get $best state] \
            [expr {[dict get $best time] * 1e9}] $limit [expr {$met ? "met" : "not met"}]]
    }
    lappend out ""
    lappend out "The largest forward voltage of each junction in each run and state:"
    lappend out ""
    set header "| Bench | Corner | State |"
    set rule "|---|---|---|"
    foreach {name label p n} $junctions {
        append header " $name, V |"
        append rule "---|"
    }
    lappend out $header $rule
    foreach run $measured {
        foreach state $states {
            set row "| [dict get $run bench] | [dict get $run corner] | $state |"
            set any 0
            foreach {name label p n} $junctions {
                if {[dict exists $run largest $name $state]} {
                    append row [format " %.3f |" [lindex [dict get $run largest $name $state] 0]]
                    set any 1
                } else {
                    append row " |"
                }
            }
            if {$any} { lappend out $row }
        }
    }
    lappend out ""
    if {$status != 0} {
        lappend out "signoff sim exited with status $status, so a run above failed."
        set failed 1
    } elseif {$failed} {
        lappend out "A junction exceeds the limit."
    } else {
        lappend out "Every junction stays within the limit in every run."
    }

    file mkdir [file dirname $output]
    set f [open $output w]
    puts $f [join $out \n]
    close $f
    puts "stack: wrote $output"
    return [dict create failed $failed worst $worst]
}

proc stack::main {arguments} {
    variable root
    variable junctions
    source [file join $root layout well.tcl]
    if {[llength $arguments] == 4 && [lindex $arguments 0] eq "decks"} {
        lassign $arguments - outdir estimate limit
        if {![string is double -strict $limit] || $limit <= 0} { error "stack: bad limit '$limit'" }
        set est [well::read_estimate $estimate]
        set params [list forward $limit]
        foreach name $well::names { lappend params $name [dict get $est $name] }
        file mkdir $outdir
        foreach {bench name extra} [list power.sp stack_power.sp {} startup.sp stack_startup.sp $params] {
            set f [open [file join $outdir $name] w]
            puts $f [deck [file join $outdir $bench] $extra]
            close $f
            puts "stack: wrote [file join $outdir $name]"
        }
        return 0
    }
    if {[llength $arguments] == 3 && [lindex $arguments 0] eq "stamp"} {
        lassign $arguments - file output
        stamp::write $file stack all $output
        return 0
    }
    if {[llength $arguments] != 7 || [lindex $arguments 0] ne "record"} {
        error "usage: tclsh bench/well_stack.tcl decks OUTDIR WELL LIMIT, stamp STAMP OUTPUT, or record RUNS WELL LIMIT STATUS STAMP OUTPUT"
    }
    lassign $arguments - runs estimate limit status stamp output
    if {![string is double -strict $limit] || ![string is integer -strict $status]} {
        error "stack: bad limit '$limit' or status '$status'"
    }
    set est [well::read_estimate $estimate]
    set currents [diode_currents $runs]
    set measured [measure $runs]
    set made [write $measured $currents $estimate $est $limit $status $stamp $output]

    # Print the overall figures
    foreach {name label p n} $junctions {
        set best [dict get $made worst $name]
        puts [format "stack: %-18s largest forward %7.3f V (%s, %s, %s), limit %g V%s" $name [dict get $best volts] \
            [dict get $best bench] [dict get $best corner] [dict get $best state] $limit \
            [expr {[dict get $best volts] > $limit ? ": FAIL" : ""}]]
    }
    if {$status != 0} { puts "stack: signoff sim exited with status $status" }
    return [dict get $made failed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stack::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit $message
}
