# Model records
#
# Usage: tclsh model/records.tcl ?-params FILE? ?-supplies LIST? ?-sweep-status N? ?-stamp FILE?

source [file join [file dirname [file dirname [file normalize [info script]]]] bench model.tcl]

namespace eval records {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work build/records
    variable sweep build/signoff/mahos.sim.model/spec/model
    variable modelNames {p_high_dbm p_low_dbm freq_high_ghz freq_low_ghz idd_high_ma t90_high_ns t90_low_ns}
    variable coreNames {core_p_high_dbm core_p_low_dbm p_error_db}

    # The OOK run takes about 80 s of one core
    variable timeout 900
}

# Bursts and result line of the OOK bench's output
proc records::ook_parse {text} {
    set bursts {}
    set result {}
    set time {(?:[0-9]+\.[0-9]+|none)}
    set pattern "^burst (\[0-9\]+) (high|low) gap (\[0-9\]+\\.\[0-9\]+) en (\[0-9\]+\\.\[0-9\]+)\
        rise ($time) half ($time) fall ($time) (pass|fail: .+)\$"
    set setup {}
    set header {^ook: ([0-9]+) bursts, seed ([0-9]+), gaps ([0-9]+) to ([0-9]+) ns, lengths ([0-9]+) to ([0-9]+) ns,\
        rise within ([0-9]+) ns, fall within ([0-9]+) ns, parameters (.+)$}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq "" || [regexp {: \$finish called at} $line]
                || [regexp {^mahos_model: \S+: +(high|low) range settles at } $line]} {
            continue
        }
        if {[regexp {^ook: } $line]} {
            if {$setup ne "" || ![regexp $header $line -> count seed gapMin gapMax lengthMin lengthMax rise fall parameters]} {
                error "records: garbled or repeated set-up line \"$line\""
            }
            set setup [dict create count $count seed $seed gap_min $gapMin gap_max $gapMax \
                length_min $lengthMin length_max $lengthMax rise $rise fall $fall params $parameters]
            continue
        }
        if {[regexp {^burst } $line]} {
            if {![regexp $pattern $line -> index range gap en rise half fall verdict]} {
                error "records: garbled burst line \"$line\""
            }
            set status [expr {$verdict eq "pass" ? "pass" : "fail"}]
            set reasons [expr {$verdict eq "pass" ? "" : [string range $verdict 6 end]}]
            lappend bursts [dict create index [scan $index %d] range $range gap $gap en $en \
                rise $rise half $half fall $fall status $status reasons $reasons]
        } elseif {[regexp {^result: } $line]} {
            if {$result ne ""} {
                error "records: the OOK bench printed two result lines"
            }
            if {![regexp {^result: ([0-9]+) bursts, ([0-9]+) passed, ([0-9]+) failed$} $line -> count passed failed]} {
                error "records: garbled result line \"$line\""
            }
            set result [list [scan $count %d] [scan $passed %d] [scan $failed %d]]
        } else {
            error "records: unexpected line from the OOK bench \"$line\""
        }
    }
    if {$setup eq ""} {
        error "records: the OOK bench printed no set-up line"
    }
    if {$result eq ""} {
        error "records: the OOK bench ended without its result line"
    }

    # check the lines against the result line
    lassign $result count passed failed
    if {$count != [dict get $setup count]} {
        error "records: the OOK bench set out [dict get $setup count] bursts and reports $count"
    }
    if {[llength $bursts] != $count} {
        error "records: the OOK bench reports $count bursts but printed [llength $bursts]"
    }
    set expected 1
    set tally [dict create pass 0 fail 0]
    foreach burst $bursts {
        if {[dict get $burst index] != $expected} {
            error "records: burst [dict get $burst index] stands where burst $expected belongs"
        }
        incr expected
        dict incr tally [dict get $burst status]
    }
    if {[dict get $tally pass] != $passed || [dict get $tally fail] != $failed} {
        error "records: the result line gives $passed passed and $failed failed, the burst lines\
            [dict get $tally pass] and [dict get $tally fail]"
    }
    return [dict create setup $setup bursts $bursts]
}

# Counts and latest times of each range and of both
proc records::ook_stats {bursts} {
    set stats [dict create]
    foreach group {high low both} {
        set bursts_in [lmap burst $bursts {
            if {$group ne "both" && [dict get $burst range] ne $group} continue
            set burst
        }]
        set entry [dict create bursts [llength $bursts_in] passed 0 failed 0]
        foreach name {half rise fall} {
            set values [lmap burst $bursts_in {dict get $burst $name}]
            set numbers [lsearch -all -inline -not -exact $values none]
            if {[llength $numbers] == 0} {
                set latest none
            } else {
                set latest [format %.2f [tcl::mathfunc::max {*}$numbers]]
            }
            dict set entry $name $latest
            dict set entry ${name}_missing [expr {[llength $values] - [llength $numbers]}]
        }
        foreach burst $bursts_in {
            dict incr entry [expr {[dict get $burst status] eq "pass" ? "passed" : "failed"}]
        }
        dict set stats $group $entry
    }
    return $stats
}

# Compile and run the OOK bench, echoing failed bursts and every twentieth
proc records::ook_run {work parameters} {
    variable root
    variable timeout
    set image [file join $work ook_tb.vvp]
    set log [file join $work ook_tb.log]
    set sources [lmap name {model/mahos_model.sv rtl/mahos_ctrl.sv model/ook_tb.sv} {file join $root $name}]
    file delete $image $log
    puts "ook: compiling the OOK bench"
    if {[catch {exec iverilog -g2012 -I [file join $root model] -s ook_tb -o $image "-Pook_tb.PARAMS=\"$parameters\"" {*}$sources 2>@1} message]} {
        error "iverilog: $message"
    }

    puts "ook: running the OOK bench on $parameters"
    set text ""
    set handle [open $log w]
    set status [catch {
        set channel [open |[list timeout $timeout vvp -n $image -none 2>@1] r]
        while {[gets $channel line] >= 0} {
            puts $handle $line
            append text $line \n
            if {[regexp {^burst ([0-9]+) .* (pass|fail)} $line -> index verdict]
                    && ($verdict eq "fail" || $index % 20 == 0)} {
                puts $line
            } elseif {![regexp {^burst } $line]} {
                puts $line
            }
        }
        close $channel
    } message]
    close $handle
    if {$status} {
        error "vvp: $message"
    }
    return $text
}

# Supply of a parameter file, from its vdd line
proc records::params_supply {file} {
    if {![file readable $file]} {
        error "records: cannot read $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set lines [regexp -all -inline -line {^vdd\s.*$} $text]
    if {[llength $lines] != 1} {
        error "records: $file has [llength $lines] vdd lines"
    }
    if {![regexp {^vdd\s+(\S+)\s*$} [lindex $lines 0] -> supply] || ![waveform::CheckNumber $supply]} {
        error "records: garbled vdd line in $file"
    }
    return $supply
}

# Figures NAMES that one run printed in its command.log
proc records::command_figures {file names} {
    if {![file readable $file]} {
        error "records: cannot read $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {[catch {model::figures $text $names} figures]} {
        error "records: [file tail [file dirname $file]]/command.log: $figures"
    }
    return $figures
}

# Model and transistor figures of the run at SUPPLY, or the reason it has none
proc records::sweep_row {supply stamp} {
    variable root
    variable sweep
    variable work
    variable modelNames
    variable coreNames

    set name typical_vdd_$supply
    set folder [file join $root $sweep $name]
    set row [dict create supply $supply folder $name status ok]
    if {![file isdirectory $folder]} {
        dict set row status "no run folder $name"
        return $row
    }
    set log [file join $folder command.log]
    if {[catch {
        if {$stamp ne "" && [file mtime $log] < [file mtime $stamp]} {
            error "$name/command.log is older than this sweep"
        }
        set parameters [file join $folder params.txt]
        set own [params_supply $parameters]
        if {abs($own - $supply) > 1e-6} {
            error "params.txt was taken at $own V"
        }
        set printed [command_figures $log [concat $modelNames $coreNames]]

        # rerun the model on the run's parameters, which must give what the run printed
        set scratch [file join $root $work sweep $name]
        file mkdir $scratch
        set figures [model::simulate $scratch $parameters]
        set differ {}
        foreach figure $modelNames {
            if {[dict get $figures $figure] != [dict get $printed $figure]} {
                lappend differ "$figure [dict get $figures $figure] against [dict get $printed $figure]"
            }
        }
        if {[llength $differ] > 0} {
            error "the model gives other figures than the run printed: [join $differ {, }]"
        }
        foreach figure $coreNames {
            dict set figures $figure [dict get $printed $figure]
        }
        dict set row figures $figures
        dict set row time [timestamp [file mtime $log]]
    } message]} {
        dict set row status [string map {| /} [regsub -all {\s+} $message " "]]
    }
    return $row
}

proc records::timestamp {seconds} {
    clock format $seconds -format "%Y-%m-%d %H:%M UTC" -timezone :UTC
}

# Per-burst table
proc records::write_ook_text {file bursts parameters} {
    set channel [open $file w]
    puts $channel "Mahos model, OOK pattern, every burst"
    puts $channel "Generated by model/records.tcl (make model-records) from build/records/ook_tb.log,"
    puts $channel "the OOK bench model/ook_tb.sv on $parameters. Do not edit."
    puts $channel "Times in ns. rise, half and fall are measured from the en edge; none means never."
    puts $channel ""
    puts $channel [format "%5s  %-5s  %7s  %7s  %7s  %6s  %6s  %s" burst range gap en rise half fall result]
    foreach burst $bursts {
        set result [dict get $burst status]
        if {$result eq "fail"} {
            append result ": " [dict get $burst reasons]
        }
        puts $channel [format "%5d  %-5s  %7s  %7s  %7s  %6s  %6s  %s" {*}[lmap name {index range gap en rise half fall} {
            dict get $burst $name
        }] $result]
    }
    close $channel
}

proc records::cell {value missing} {
    if {$missing > 0} {
        return "$value ($missing none)"
    }
    return $value
}

# The record
proc records::write_markdown {file ook rows options} {
    variable modelNames
    variable coreNames
    set parameters [dict get $options params]
    set supplies [dict get $options supplies]
    set status [dict get $options sweep_status]

    set channel [open $file w]
    puts $channel "# Model records"
    puts $channel ""
    puts $channel "Generated by model/records.tcl (make model-records) from the OOK bench's run"
    puts $channel "build/records/ook_tb.log of [dict get $options ook_time] and from the model bench's runs"
    puts $channel "in build/signoff/mahos.sim.model/spec/model/typical_vdd_*. Do not edit."
    puts $channel ""
    puts $channel "These runs of the real-number model (model/mahos_model.sv with the control"
    puts $channel "logic rtl/mahos_ctrl.sv) are too long for CI. You rebuild them with"
    puts $channel "`make model-records`, which takes about 7 minutes of wall time and five cores"
    puts $channel "for the supply sweep. A failure stands in its row and makes the target fail."
    puts $channel ""

    puts $channel "## OOK pattern"
    puts $channel ""
    if {[dict exists $ook error]} {
        puts $channel "The OOK run on $parameters failed: [dict get $ook error]"
    } else {
        set stats [dict get $ook stats]
        set setup [dict get $ook setup]
        puts $channel "The OOK bench (model/ook_tb.sv) keys [dict get $setup count] bursts on"
        puts $channel "[dict get $setup params] with a 50 MHz clock, and rst_n is released once"
        puts $channel "before the first. Gaps are drawn from [dict get $setup gap_min] to [dict get $setup gap_max] ns and bursts from"
        puts $channel "[dict get $setup length_min] to [dict get $setup length_max] ns, and the range is drawn for each burst and changed"
        puts $channel "halfway through the gap before it, all from one seeded generator (\$random,"
        puts $channel "seed [dict get $setup seed]). A burst passes when ready rises within [dict get $setup rise] ns of en but not"
        puts $channel "before the carrier at rfout reaches half its final amplitude, never rises while"
        puts $channel "en is low, stays high while en is high, and falls within [dict get $setup fall] ns of en"
        puts $channel "falling. Times are the latest of each range, in ns after the en edge."
        puts $channel "doc/model_ook.txt lists every burst."
        puts $channel ""
        puts $channel "| Range | Bursts | Passed | Failed | Half amplitude, ns | Ready rises, ns | Ready falls, ns |"
        puts $channel "|---|---|---|---|---|---|---|"
        foreach group {high low both} {
            set entry [dict get $stats $group]
            puts $channel [format "| %s | %d | %d | %d | %s | %s | %s |" $group \
                [dict get $entry bursts] [dict get $entry passed] [dict get $entry failed] \
                [cell [dict get $entry half] [dict get $entry half_missing]] \
                [cell [dict get $entry rise] [dict get $entry rise_missing]] \
                [cell [dict get $entry fall] [dict get $entry fall_missing]]]
        }
        set failures [lmap burst [dict get $ook bursts] {
            if {[dict get $burst status] eq "pass"} continue
            format "burst %d (%s): %s" [dict get $burst index] [dict get $burst range] [dict get $burst reasons]
        }]
        if {[llength $failures] > 0} {
            puts $channel ""
            puts $channel "Failed bursts:"
            puts $channel ""
            foreach failure $failures {
                puts $channel "- $failure"
            }
        }
    }
    puts $channel ""

    puts $channel "## Supply sweep"
    puts $channel ""
    puts $channel "The model's parameters come from transistor runs at one supply. The model bench"
    puts $channel "was run at the typical corner at each supply"
    puts $channel "(`signoff sim signoff/mahos.toml model --corner typical --at vdd=[join $supplies ,]`),"
    puts $channel "which ended with status $status, and the model was then run again in Icarus on each"
    puts $channel "run's params.txt (bench/model_tb.sv). The core figures are the transistor core's"
    puts $channel "from the same run, and p_error is the larger of the two ranges' differences"
    puts $channel "between the model's power and the core's."
    puts $channel ""
    puts $channel "| vdd, V | p_high, dBm | p_low, dBm | freq_high, GHz | freq_low, GHz | idd_high, mA | t90_high, ns | t90_low, ns | core_p_high, dBm | core_p_low, dBm | p_error, dB | Run |"
    puts $channel "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        if {[dict get $row status] eq "ok"} {
            set values [lmap name [concat $modelNames $coreNames] {dict get $row figures $name}]
            puts $channel "| [dict get $row supply] | [join $values { | }] | [dict get $row folder], [dict get $row time] |"
        } else {
            puts $channel "| [dict get $row supply] | [join [lrepeat 10 {}] { | }] | failed: [dict get $row status] |"
        }
    }
    close $channel
}

proc records::main {options} {
    variable root
    variable work
    cd $root
    file mkdir $work
    set failures 0

    # OOK pattern
    set parameters [dict get $options params]
    set ook [dict create]
    if {[catch {
        set run [ook_parse [ook_run $work $parameters]]
        set bursts [dict get $run bursts]
        dict set ook setup [dict get $run setup]
        dict set ook bursts $bursts
        dict set ook stats [ook_stats $bursts]
    } message]} {
        puts "ook: FAIL: $message"
        dict set ook error $message
        incr failures
        set channel [open doc/model_ook.txt w]
        puts $channel "Mahos model, OOK pattern: generated by model/records.tcl (make model-records)."
        puts $channel "The OOK run on $parameters failed: $message"
        close $channel
    } else {
        set entry [dict get $ook stats both]
        puts "ook: [dict get $entry bursts] bursts, [dict get $entry passed] passed, [dict get $entry failed] failed"
        incr failures [dict get $entry failed]
        write_ook_text doc/model_ook.txt $bursts $parameters
    }

    set log [file join $work ook_tb.log]
    dict set options ook_time [expr {[file exists $log] ? [timestamp [file mtime $log]] : "no date"}]

    # Supply sweep
    if {[dict get $options sweep_status] != 0} {
        puts "sweep: FAIL: signoff sim ended with status [dict get $options sweep_status]"
        incr failures
    }
    set rows {}
    foreach supply [dict get $options supplies] {
        puts "sweep: $supply V"
        set row [sweep_row $supply [dict get $options stamp]]
        if {[dict get $row status] ne "ok"} {
            puts "sweep: FAIL at $supply V: [dict get $row status]"
            incr failures
        } else {
            puts "sweep: $supply V: [dict get $row figures]"
        }
        lappend rows $row
    }

    write_markdown doc/model_records.md $ook $rows $options
    puts "records: wrote doc/model_records.md and doc/model_ook.txt, $failures failures"
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create params model/params/typical.txt supplies {1.62 1.71 1.8 1.89 1.98} \
        sweep_status 0 stamp ""]
    if {[llength $argv] % 2 != 0} {
        puts stderr "usage: tclsh model/records.tcl ?-params FILE? ?-supplies LIST? ?-sweep-status N? ?-stamp FILE?"
        exit 2
    }
    foreach {key value} $argv {
        switch -- $key {
            -params {dict set options params $value}
            -supplies {dict set options supplies [split $value ,]}
            -sweep-status {dict set options sweep_status $value}
            -stamp {dict set options stamp $value}
            default {
                puts stderr "records: unknown option $key"
                exit 2
            }
        }
    }
    if {[catch {records::main $options} failures]} {
        puts stderr "records: $failures"
        exit 1
    }
    exit [expr {$failures > 0}]
}
