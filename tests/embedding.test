# Synthesis input and embedding check tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root synth/check.tcl]

proc near {actual expected tolerance} {expr {abs($actual/$expected - 1) <= $tolerance}}

# Misses that a check step counts
proc misses_of {script} {
    set check::misses 0
    uplevel 1 $script
    return $check::misses
}

puts "embedding: synthesis estimates"
test estimates_good {every estimate is read with its own value and suffix} -body {
    set found [estimates::read [file join $root tests/cases/estimates_good.txt]]
    list [dict size $found] [near [dict get $found pad] 150e-15 1e-9] [near [dict get $found pad_coil] 50e-15 1e-9] \
        [near [dict get $found wire_sa] 11e-15 1e-9] [near [dict get $found well_sa] 40e-15 1e-9] \
        [near [dict get $found wire_rfout] 15e-15 1e-9] [near [dict get $found wire_lowsw] 5e-15 1e-9] \
        [near [dict get $found wire_tap] 6e-15 1e-9] [near [dict get $found mim_fringe] 0.045 1e-9]
} -result {12 1 1 1 1 1 1 1 1}

test estimates_project_input {the project's synthesis input reads completely} -body {
    dict size [estimates::read [file join $root synth/estimates.txt]]
} -result 12

test estimates_missing {an input without the tap's wire fails} -body {
    estimates::read [file join $root tests/cases/estimates_missing.txt]
} -returnCodes error -match glob -result {*no estimate for wire_tap}

test estimates_garbled {a value that is not a number fails} -body {
    estimates::read [file join $root tests/cases/estimates_garbled.txt]
} -returnCodes error -match glob -result {*line 5: not a SPICE number: 'l0f'}

test estimates_lost_suffix {a pad of 150 F fails} -body {
    estimates::read [file join $root tests/cases/estimates_no_suffix.txt]
} -returnCodes error -match glob -result {*pad = 150 is outside 0 to 1 pF}

test estimates_fringe_range {a plate fringe written in percent, 4.8 for 0.048, fails} -body {
    estimates::parse "mim_fringe 4.8"
} -returnCodes error -match glob -result {*mim_fringe = 4.8 is outside 0 to 0.2}

test estimates_twice {an estimate given twice fails} -body {
    estimates::parse "pad 150f\npad 100f"
} -returnCodes error -match glob -result {*line 2: pad given twice}

test estimates_unknown {an unknown name fails} -body {
    estimates::parse "cpad 150f"
} -returnCodes error -match glob -result {*unknown estimate 'cpad'}

test estimates_missing_file {a missing input fails} -body {
    estimates::read [file join $root tests/cases/no_such_estimates.txt]
} -returnCodes error -match glob -result {cannot read*}

# Report lines of the test estimates
set estimates_case [file join $root tests/cases/estimates_good.txt]
set estimates_report {}
dict for {name value} [estimates::read $estimates_case] {dict set estimates_report [estimates::key $name] $value}

test estimates_match_report {the check passes estimates that the report states} -body {
    misses_of {check::estimates $estimates_case $estimates_report}
} -result 0

test estimates_differ_from_report {the check fails a report with twice the pad and a wire of the opposite sign} -body {
    set report $estimates_report
    dict set report pad_f 300e-15
    dict set report wire_tap_f -6e-15
    misses_of {check::estimates $estimates_case $report}
} -result 2

test estimates_absent_from_report {an estimate that the report lacks is one miss, and the rest are still compared} -body {
    set report [dict remove $estimates_report pad_coil_f]
    dict set report wire_tap_f -6e-15
    misses_of {check::estimates $estimates_case $report}
} -result 2

puts "embedding: MIM arrays"
set units_20 [netlist::parse "xcab1 sa sb sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcab2 sa sb sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcab3 sa sb sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2 sa vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25"]

test array_total {three 20 um units sum to 3 x 2 fF/um2 x 20.15 um x 20.15 um = 2436.1 fF} -body {
    near [netlist::mim_total $units_20 xcab] 2.436135e-12 1e-6
} -result 1

test array_single {an array of one is its own instance, and a unit's number follows the array's name directly} -body {
    list [llength [netlist::mim_units $units_20 xc2]] [llength [netlist::mim_units $units_20 xca]] [llength [netlist::mim_units $units_20 xcab]]
} -result {1 0 3}

test array_check_passes {the check passes an array within 2% of the report} -body {
    misses_of {check::mim_array "test xcab" $units_20 xcab 2.45e-12 0 20}
} -result 0

test array_check_fringe {with a 5% plate fringe the check passes a report 5% above the drawn total, and fails one at the drawn total} -body {
    list [misses_of {check::mim_array "test xcab" $units_20 xcab [expr {1.05*2.436135e-12}] 0.05}] \
        [misses_of {check::mim_array "test xcab" $units_20 xcab 2.436135e-12 0.05}]
} -result {0 1}

test array_check_total {the check fails an array at half the report's total} -body {
    misses_of {check::mim_array "test xcab" $units_20 xcab 4.872e-12 0}
} -result 1

foreach {name first second} {larger_first 21 20 smaller_first 20 21} {
    test array_unequal_$name "the check fails unequal units ($first um then $second um)" -body {
        set units [netlist::parse "xcllow1 rfout lowsw sky130_fd_pr__cap_mim_m3_1 w=$first l=20
xcllow2 rfout lowsw sky130_fd_pr__cap_mim_m3_1 w=$second l=20"]
        misses_of {check::mim_array "test xcllow" $units xcllow [netlist::mim_total $units xcllow] 0}
    } -result 1
}

test array_unit_too_large {the check fails a unit of 30.5 um, which the MIM generator cannot draw} -body {
    set units [netlist::parse "xcllow1 rfout lowsw sky130_fd_pr__cap_mim_m3_1 w=30.5 l=20
xcllow2 rfout lowsw sky130_fd_pr__cap_mim_m3_1 w=30.5 l=20"]
    misses_of {check::mim_array "test xcllow" $units xcllow [netlist::mim_total $units xcllow] 0}
} -result 1

test array_tank_side {the check fails a tank unit below 20 um} -body {
    set units [netlist::parse "xcab1 sa sb sky130_fd_pr__cap_mim_m3_1 w=19 l=25"]
    misses_of {check::mim_array "test xcab" $units xcab [netlist::mim_total $units xcab] 0 20}
} -result 1

test array_missing {the check fails an array with no units} -body {
    misses_of {check::mim_array "test xcab" $units_20 xcllow 1e-12 0}
} -result 2

test array_sizing {7507 pF of cab in 6 units gives 24.86 um, and from one unit it grows to 5 units of 27.25 um} -body {
    list [mim::array 7.507037e-12 6 20] [mim::array 7.507037e-12 1 20]
} -result {{6 24.86 24.86} {5 27.25 27.25}}

puts "embedding: range switch"
set switch_report [dict create switch_model sky130_fd_pr__nfet_01v8 switch_w_um 600 switch_l_um 0.15]
foreach {name line expected} {
    matching {xsw lowsw low_on vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120} 0
    refingered {xsw lowsw low_on vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=60} 0
    pmos {xsw lowsw low_on vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=120} 1
    narrow {xsw lowsw low_on vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60} 1
    long {xsw lowsw low_on vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.3 nf=120} 1
} {
    test switch_$name "range switch $name: [lrange $line 5 end] gives $expected miss(es)" -body {
        misses_of {check::range_switch [netlist::parse $line] $switch_report}
    } -result $expected
}

test switch_missing {the check fails a transformer without its switch} -body {
    misses_of {check::range_switch [netlist::parse "xcc coil rfout sky130_fd_pr__cap_mim_m3_1 w=20 l=13.72"] $switch_report}
} -result 1

puts "embedding: estimates outside the cells"
test cell_capacitors {plain capacitors in a cell are found, kit devices are not} -body {
    netlist::capacitors [netlist::parse "xcc coil rfout sky130_fd_pr__cap_mim_m3_1 w=20 l=13.72
cpad rfout vss 150f
cwire_lowsw lowsw vss 5f"]
} -result {cpad cwire_lowsw}

puts "embedding: wide MOS devices"
test split_decoupling {the 6400 um decoupling device becomes 8 parts of 80 fingers, 800 um and an eighth of its junctions} -body {
    set lines [split [netlist::split_wide_mos "xcdecmos vss vdd vss vss sky130_fd_pr__nfet_01v8 w=6400 l=2 nf=640 ad=928 as=930.9 pd=6585.6 ps=6606.18" 1000] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {8 {xcdecmos_1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=800 l=2 nf=80 ad=116 as=116.362 pd=823.2 ps=825.773} {xcdecmos_8 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=800 l=2 nf=80 ad=116 as=116.362 pd=823.2 ps=825.773}}

test split_whole_fingers {seven fingers of 200 um split into seven parts, since two parts would halve a finger} -body {
    llength [split [netlist::split_wide_mos "xm d g s b sky130_fd_pr__nfet_01v8 w=1400 l=2 nf=7" 1000] \n]
} -result 7

test split_narrow {a device within the limit and a MIM are left as they are} -body {
    list [netlist::split_wide_mos "xsw lowsw low_on vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120" 1000] \
        [netlist::split_wide_mos "xcdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30" 1000]
} -result {{xsw lowsw low_on vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120} {xcdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30}}

test split_impossible {one finger wider than the limit fails} -body {
    netlist::split_wide_mos "xm d g s b sky130_fd_pr__nfet_01v8 w=1400 l=2" 1000
} -returnCodes error -match glob -result {xm: 1 finger(s) of 1400 um*}

cleanupTests
