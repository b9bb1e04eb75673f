# Isolated p-well junction and well stack tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout well.tcl]
source [file join $root bench well_stack.tcl]
set cases [file join $root tests cases]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Lines of an inserted copy, joined
proc inserted {netlist} {
    set est [well::read_estimate $::cases/well_small.well]
    return [dict get [well::insert $netlist $est] text]
}

test well-estimate {the estimate reads every name} -body {
    set est [well::read_estimate $cases/well_small.well]
    lmap name $well::names {dict get $est $name}
} -result {175.0 64.0 120.0 60.0 400.0 90.0}

test well-insert-nodes {sa and sb found and renamed, the well paths on sa and vdd} -body {
    set text [inserted $cases/well_small.spice]
    list [regexp -all -line {^X0 vdd coil sa sa } $text] [regexp -all -line {^X1 vdd coil sb sa } $text] \
        [regexp -all -line {^X4 sa sb } $text] [regexp -all {n_a|n_b} $text] \
        [regexp -all -line {^Rwell_pwell sa pwell 120$} $text] [regexp -all -line {^Rwell_dnwell dnwell vdd 60$} $text] \
        [regexp {Rwell_dnwell dnwell vdd 60\n\.ends} $text]
} -result {1 1 1 0 1 1 1}

test well-insert-capacitance {Magic's 21 fF for the p-well comes off sa to vdd, other capacitors stay} -body {
    set text [inserted $cases/well_small.spice]
    list [regexp -all -line {^C0 vdd sa 79f$} $text] [regexp -all -line {^C1 sa vss 32f$} $text] \
        [regexp -all -line {^C2 sb vdd 24f$} $text]
} -result {1 1 1}

test well-bench {the junction sits on the core's well nodes with the drawn area and perimeter} -body {
    set est [well::read_estimate $cases/well_small.well]
    set text [well::bench $root/bench/power.sp $est [well::kit_model $pdk]]
    list [regexp -all -line {^Xwell_junction xcore.pwell xcore.dnwell mahos_pw2dn area=175 perim=64$} $text] \
        [regexp -all -line {^\+ rs = 0$} $text] [regexp -all -line {^\.ends mahos_pw2dn$} $text] \
        [regexp {^[^\n]*, with the isolated p-well junction\n} $text]
} -result {1 1 1 1}

test well-loopgain {the loop-gain copy replaces cwell_sa by the junction between sa and vq} -body {
    set est [well::read_estimate $cases/well_small.well]
    set text [well::loopgain $root/bench/loopgain.sp $est [well::kit_model $pdk]]
    list [regexp -all -line {^cwell_sa} $text] [regexp -all -line {^rwell_pwell sa pwell 120$} $text] \
        [regexp -all -line {^xwell_junction pwell dnwell mahos_pw2dn area=175 perim=64$} $text] \
        [regexp -all -line {^rwell_dnwell dnwell vq 60$} $text]
} -result {0 1 1 1}

test well-missing-estimate {an estimate without dnwell_ohm fails} -body {
    well::read_estimate $cases/well_missing.well
} -returnCodes error -match glob -result {*has no dnwell_ohm}

test well-garbled-estimate {a garbled value in the estimate fails} -body {
    well::read_estimate $cases/well_garbled.well
} -returnCodes error -match glob -result {*bad value '12O' for pwell_ohm}

test well-no-estimate {a missing estimate fails} -body {
    well::read_estimate $cases/no_such.well
} -returnCodes error -match glob -result {well: no well estimate *}

test well-no-sa {an extraction without the split device has no sa and fails} -body {
    inserted $cases/well_no_sa.spice
} -returnCodes error -match glob -result {well: no sa net*}

test well-no-subckt {an extraction without mahos_core fails} -body {
    inserted $cases/well_no_subckt.spice
} -returnCodes error -match glob -result {*has no .subckt mahos_core}

test well-body-vss {a split device with its bodies on vss has no p-well tapped to sa and fails} -body {
    inserted $cases/well_body_vss.spice
} -returnCodes error -match glob -result {*bodies are on vss, not on sa*}

test stack-states {each sample's state from the enable and range pads} -body {
    stack::states [waveform::load $cases/well_stack_known.txt]
} -result {{en low} {en low} {high range, first 100 ns} {high range, first 100 ns} {high range, after 100 ns} {en low} {en low} {low range} {low range} {en low}}

test stack-known {largest forward voltage of each junction of a known record} -body {
    set largest [stack::largest [waveform::load $cases/well_stack_known.txt]]
    set result {}
    foreach name {pwell_sa pwell_sb pwell_vdd pwell_dnwell dnwell_substrate} {
        set best {}
        dict for {state item} [dict get $largest $name] {
            if {$best eq "" || [lindex $item 0] > [lindex $best 0]} { set best [list {*}$item $state] }
        }
        lappend result [format %.3f [lindex $best 0]] [format %.0f [expr {[lindex $best 1] * 1e9}]] [lindex $best 2]
    }
    set result
} -result {0.250 50 {high range, first 100 ns} 0.400 50 {high range, first 100 ns} 0.100 120 {high range, after 100 ns} 0.110 120 {high range, after 100 ns} -1.700 250 {en low}}

test stack-states-apart {each state keeps its own largest} -body {
    set largest [stack::largest [waveform::load $cases/well_stack_known.txt]]
    lmap state $stack::states {format %.3f [lindex [dict get $largest pwell_sa $state] 0]}
} -result {0.020 0.250 -0.100 0.050}

test stack-order {the forward voltage is signed: p-well over sa and sa over p-well differ} -body {
    set data [waveform::load $cases/well_stack_known.txt]
    list [format %.3f [tcl::mathfunc::max {*}[stack::forward $data v(xcore.pwell) v(xcore.sa)]]] \
        [format %.3f [tcl::mathfunc::max {*}[stack::forward $data v(xcore.sa) v(xcore.pwell)]]]
} -result {0.250 0.300}

test stack-missing-trace {a record without the p-well's trace fails} -body {
    stack::largest [waveform::load $cases/well_stack_no_pwell.txt]
} -returnCodes error -match glob -result {*no column 'v(xcore.pwell)'*}

test stack-deck {the bench copy saves and writes the well's nodes} -body {
    set text [stack::deck $root/bench/power.sp]
    list [regexp -all -line {^save .* v\(xcore.pwell\) v\(xcore.dnwell\)$} $text] \
        [regexp -all -line {^wrdata .* v\(xcore.sa\) v\(xcore.sb\) v\(xcore.pwell\) v\(xcore.dnwell\)$} $text]
} -result {1 2}

cleanupTests
