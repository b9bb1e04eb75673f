# Model records tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model records.tcl]
set cases [file join $root tests cases]

proc records_case {name} {
    set handle [open [file join $::cases records_$name]]
    set text [read $handle]
    close $handle
    return $text
}

# OOK bench output

test records-ook-known {bursts and latest times of each range} -body {
    set run [records::ook_parse [records_case ook_good.txt]]
    set bursts [dict get $run bursts]
    set stats [records::ook_stats $bursts]
    list [dict get $run setup rise] [dict get $run setup gap_max] [llength $bursts] [dict get [lindex $bursts 2] status] [dict get [lindex $bursts 3] reasons] \
        [lmap name {bursts passed failed rise rise_missing} {dict get $stats high $name}] \
        [lmap name {rise half fall} {dict get $stats low $name}] \
        [lmap name {passed failed fall fall_missing} {dict get $stats both $name}]
} -result {300 300 4 fail {ready falls later than 200 ns} {2 1 1 71.44 1} {69.71 0.55 212.40} {2 2 212.40 1}}

test records-ook-garbled {a garbled burst line fails} -body {
    records::ook_parse [records_case ook_garbled.txt]
} -returnCodes error -match glob -result {*garbled burst line*7l.44*}

test records-ook-missing {a run that ends without its result line fails} -body {
    records::ook_parse [records_case ook_missing.txt]
} -returnCodes error -match glob -result {*without its result line*}

test records-ook-count {a result line that disagrees with the bursts fails} -body {
    records::ook_parse [records_case ook_count.txt]
} -returnCodes error -match glob -result {*3 passed and 1 failed*2 and 2*}

test records-ook-setup {a run without its set-up line fails} -body {
    records::ook_parse [regsub -line {^ook: .*$} [records_case ook_good.txt] {}]
} -returnCodes error -match glob -result {*no set-up line*}

test records-ook-stray {an unexpected line fails} -body {
    records::ook_parse "mahos_model: warning: vdd 1.620 V differs from the parameters' 1.800 V\n[records_case ook_good.txt]"
} -returnCodes error -match glob -result {*unexpected line*}

# Model bench runs

test records-command-known {figures that a model bench run printed} -body {
    set figures [records::command_figures [file join $cases records_command.txt] \
        {p_high_dbm t90_low_ns core_p_high_dbm core_p_low_dbm p_error_db}]
    lmap name {p_high_dbm t90_low_ns core_p_high_dbm core_p_low_dbm p_error_db} {dict get $figures $name}
} -result {-2.927 1.25 -2.862 -14.746 0.065}

test records-command-failed {a run that printed no figures fails} -body {
    records::command_figures [file join $cases records_command_failed.txt] {core_p_high_dbm}
} -returnCodes error -match glob -result {*printed no core_p_high_dbm*}

test records-params-known {supply of a parameter file} -body {
    records::params_supply [file join $cases records_params.txt]
} -result 1.8

test records-params-no-vdd {a parameter file without its vdd line fails} -body {
    records::params_supply [file join $cases records_params_no_vdd.txt]
} -returnCodes error -match glob -result {*0 vdd lines*}

test records-sweep-missing {a supply without its run folder is recorded as failed} -body {
    set saved $records::sweep
    set records::sweep [file join /tmp records_test_[pid]]
    set row [records::sweep_row 1.71 ""]
    set records::sweep $saved
    dict get $row status
} -result {no run folder typical_vdd_1.71}

cleanupTests
