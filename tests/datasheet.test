# Datasheet generator tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# The generator runs under the interpreter that make datasheet uses. These
# tests need only its standard library, never matplotlib.
if {[info exists env(DATASHEET_PYTHON)]} {
    set python $env(DATASHEET_PYTHON)
} else {
    set python /usr/bin/python3
}
set case tests/cases/datasheet_run

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Copy the good case into a fresh folder and return its path
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_test_[pid]]
proc fresh {} {
    set folder [file join $::scratch case]
    file mkdir $::scratch
    file delete -force $folder
    file copy $::case $folder
    return $folder
}

# Run the tables of FOLDER and return {status output}, writing FOLDER/datasheet.md
proc generate {folder args} {
    set command [list $::python doc/datasheet.py \
        [file join $folder mahos] [file join $folder mahos_core] \
        --config $::case/mahos.toml --core-config $::case/core.toml \
        --pending $::case/pending --doc [file join $folder datasheet.md] --table-only {*}$args]
    puts "running [lrange $command 1 end]"
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

# Lines of the written datasheet that start with PREFIX
proc lines {folder prefix} {
    set channel [open [file join $folder datasheet.md]]
    set text [read $channel]
    close $channel
    lmap line [split $text \n] {
        if {[string first $prefix $line] != 0} continue
        set line
    }
}

set dated {--date 2026-12-21 --commit 6cc3b59}

test datasheet-power {output power rows keep their corners' values} -body {
    set folder [fresh]
    lassign [generate $folder {*}$dated] status output
    list $status \
        [lines $folder "| Output power, high range |"] \
        [lines $folder "| Output power, high range, mahos_core"]
} -result [list 0 \
    [list "| Output power, high range | every corner | -5.10 | -2.86 | -2.25 | at least -6 | dBm | extracted | met |"] \
    [list "| Output power, high range, mahos_core alone | typical, slow_hot | -5.09 | -2.87 | -2.87 | at least -6 | dBm | extracted | met |"]]

test datasheet-ranges {a row printed for each range splits high range first} -body {
    set folder [fresh]
    generate $folder {*}$dated
    lines $folder "| Carrier frequency |"
} -result [list \
    "| Carrier frequency | high range, every corner | 2.2552 | 2.3659 | 2.4967 | 2.2 to 2.6 | GHz | extracted | met |" \
    "| Carrier frequency | low range, every corner | 2.2728 | 2.3858 | 2.5123 | 2.2 to 2.6 | GHz | extracted | met |"]

test datasheet-sources {blocks benches read schematic, and unmet and unmeasured rows say so} -body {
    set folder [fresh]
    generate $folder {*}$dated
    concat [lines $folder "| Small-signal loop gain"] \
        [lines $folder "| DC-to-RF efficiency"] \
        [lines $folder "| Model output power error"] \
        [lines $folder "- The stretch row"]
} -result [list \
    "| Small-signal loop gain, low range | every corner | 1.714 | 2.255 | 2.906 | at least 1.5 |  | schematic | met |" \
    "| DC-to-RF efficiency, high range | typical | 4.33 | 4.33 | 4.33 | at least 8 | % | extracted | unmet, stretch row, in signoff/pending |" \
    "| Model output power error, worse range | every corner |  |  |  | at most 1 | dB |  | not measured, in signoff/pending |" \
    "- The stretch row `efficiency` is unmet: 4.33 % at typical, against at least 8, listed in `signoff/pending`."]

test datasheet-startup {start-up rows in corner order, then falling supply} -body {
    set folder [fresh]
    generate $folder {*}$dated
    lrange [lines $folder "| slow_hot |"] 0 2
} -result [list \
    "| slow_hot | 1.62 | high | 177.87 | 3.52 | 3.34 | 27.54 |" \
    "| slow_hot | 1.62 | low | 44.03 | 3.83 | 0.84 | 3.77 |" \
    "| slow_hot | 1.40 | high | 160.00 | 6.00 | 1.50 | 19.00 |"]

test datasheet-ready {ready's rise and fall span every burst and corner} -body {
    set folder [fresh]
    generate $folder {*}$dated
    lines $folder "In the carrier bench"
} -result [list "In the carrier bench of the CI run of 2026-12-21 on commit 6cc3b59, `ready` rose 65.2 to 65.5 ns after `en` and fell 0.20 to 0.45 ns after `en` fell, over 9 bursts at 3 corners."]

test datasheet-markers {each block is replaced and its marker names the script and the run} -body {
    set folder [fresh]
    generate $folder {*}$dated
    list [llength [lines $folder "stale"]] \
        [llength [lines $folder "<!-- generated electrical: written by doc/datasheet.py from [file join $folder mahos] and"]]
} -result {0 1}

test datasheet-garbled-value {a garbled figure in values.csv fails} -body {
    set folder [fresh]
    file copy -force tests/cases/datasheet_garbled_values.csv [file join $folder mahos spec values.csv]
    generate $folder {*}$dated
} -match glob -result {1 *values.csv line 3: unparsable value '-5.1O'*}

test datasheet-missing-row {a row that signoff measured but values.csv lacks fails} -body {
    set folder [fresh]
    file copy -force tests/cases/datasheet_missing_row.csv [file join $folder mahos spec values.csv]
    generate $folder {*}$dated
} -match glob -result {1 *row p_low reads 'met'*but has 0 values*}

test datasheet-unlisted-row {a row with no figure that the pending list lacks fails} -body {
    set folder [fresh]
    set pending [file join $folder pending_empty]
    close [open $pending w]
    generate $folder {*}$dated --pending $pending
} -match glob -result {1 *row model_power has no value*not in the pending list*}

test datasheet-garbled-startup {a garbled start-up figure fails} -body {
    set folder [fresh]
    file copy -force tests/cases/datasheet_garbled_startup.log \
        [file join $folder mahos spec startup slow_hot_vdd_1.62 post.log]
    generate $folder {*}$dated
} -match glob -result {1 *post.log figure settle_ns: unparsable value '27.5.4'*}

test datasheet-missing-file {a run without a carrier log fails} -body {
    set folder [fresh]
    file delete [file join $folder mahos spec carrier slow_hot post.log]
    generate $folder {*}$dated
} -match glob -result {1 *missing file *carrier/slow_hot/post.log*}

test datasheet-wrong-source {a schematic bench whose run holds the extracted core fails} -body {
    set folder [fresh]
    file copy -force [file join $folder mahos spec power typical cells.spice] \
        [file join $folder mahos spec loopgain slow_hot cells.spice]
    generate $folder {*}$dated
} -match glob -result {1 *bench loopgain is listed as schematic, but its run holds the extracted mahos_core*}

test datasheet-no-run-name {a run without its date fails} -body {
    set folder [fresh]
    set saved [array get env MAHOS_RUN_*]
    array unset env MAHOS_RUN_*
    set result [generate $folder --commit 6cc3b59]
    array set env $saved
    set result
} -match glob -result {1 *give the CI run's date*}

# Envelope of a 2.4 GHz carrier at 0.2 V that rises with a 2 ns time constant
set envelope {
import math, sys
sys.path.insert(0, "doc")
import datasheet
time = [i * 2e-12 for i in range(15001)]
enable = [1.8 if t >= 2e-9 else 0.0 for t in time]
rfout = [0.2 * (1 - math.exp(-(t - 2e-9) / 2e-9)) * math.sin(2 * math.pi * 2.4e9 * (t - 2e-9)) if t >= 2e-9 else 0.0 for t in time]
edges = datasheet.pulses(time, enable)
cycles = datasheet.envelope(time, rfout, *edges[0])
at = lambda x: min(cycles, key=lambda cycle: abs(cycle[0] - edges[0][0] - x))
print(len(edges), edges[0][0], *at(2e-9), at(20e-9)[1])
}

test datasheet-envelope {the envelope follows a known rise} -body {
    lassign [exec $python -c $envelope] count edge time early late
    set expected [expr {0.2 * (1 - exp(-($time - 2e-9) / 2e-9))}]
    list $count [near $edge 1.999e-9 2e-12] [near $time 4e-9 0.25e-9] \
        [near $early $expected 0.002] [near $late 0.2 0.002]
} -result {1 1 1 1 1}

test datasheet-garbled-record {a garbled number in a record fails} -body {
    exec $python -c {
import sys
sys.path.insert(0, "doc")
import datasheet
try:
    datasheet.read_record("tests/cases/datasheet_garbled_record.txt", ["time", "v(rfout)", "v(en_pad)"])
except datasheet.DatasheetError as error:
    print(error)
}
} -match glob -result {*line 4: unparsable value '2.4OOOOOOOOOe-03'*}

file delete -force $scratch
cleanupTests
