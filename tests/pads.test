# Pad capacitance of the benches against the synthesis input

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root synth/pi.tcl]
source [file join $root synth/embedding.tcl]
set cases [file join $root tests cases]

# Instances of a deck and of the project files that it includes
proc deck_instances {path {seen {}}} {
    global root
    set text [read_text $path]
    set result [netlist::parse $text]
    foreach {-> name} [regexp -all -inline -line {^\s*\.include\s+(\S+)} $text] {
        set found {}
        foreach folder [list [file dirname $path] $root] {
            set candidate [file normalize [file join $folder $name]]
            if {[file exists $candidate]} {
                set found $candidate
                break
            }
        }
        if {$found eq "" || $found in $seen} continue
        lappend seen $found
        set result [dict merge [deck_instances $found $seen] $result]
    }
    return $result
}

# Problems of one deck's pads against ESTIMATES; a deck without the coil has none
proc pad_problems {path estimates} {
    set instances [deck_instances $path]
    set gates {}
    dict for {name instance} $instances {
        set nodes [lindex $instance 0]
        if {[lindex $nodes end] eq "coil_model"} {lappend gates [lindex $nodes 0]}
    }
    if {[llength $gates] == 0} {
        return {}
    }

    set problems {}
    foreach {capacitor estimate} {cpad pad cpad_coil pad_coil} {
        if {![dict exists $instances $capacitor]} {
            lappend problems "no $capacitor"
            continue
        }
        set nodes [lindex [dict get $instances $capacitor] 0]
        if {[catch {spice_number [lindex $nodes end]} value]} {
            lappend problems "$capacitor: $value"
            continue
        }
        set expected [dict get $estimates $estimate]
        if {abs($value - $expected) > 1e-6 * $expected} {
            lappend problems [format "%s is %g fF, the synthesis input's %s %g fF" \
                $capacitor [expr {$value * 1e15}] $estimate [expr {$expected * 1e15}]]
        }
        if {$capacitor eq "cpad_coil" && [lindex $nodes 0] ni $gates} {
            lappend problems "cpad_coil sits on [lindex $nodes 0], not on the coil's node ([join $gates {, }])"
        }
    }
    return $problems
}

set estimates [estimates::read [file join $root synth/estimates.txt]]

puts "pads: benches against synth/estimates.txt"
set checked {}
foreach deck [lsort [glob [file join $root bench *.sp]]] {
    set name [file rootname [file tail $deck]]
    if {[llength [dict keys [dict filter [deck_instances $deck] script {key instance} {
            expr {[lindex $instance 0 end] eq "coil_model"}}]]] == 0} {
        continue
    }
    lappend checked $name
    test bench-$name "bench $name carries the pad and the coil pin as estimated" -body {
        pad_problems $deck $estimates
    } -result {}
}

test benches-with-coil {every bench that has the coil is checked} -body {
    set checked
} -result {carrier core loopgain model_core model_drive model_tank power quiet startup yield}

puts "pads: cases"
test case-good {a deck with both estimates passes} -body {
    pad_problems [file join $cases pads_good.sp] $estimates
} -result {}

test case-coil-differs {a coil pin of 100 fF fails} -body {
    pad_problems [file join $cases pads_coil_differs.sp] $estimates
} -result {{cpad_coil is 100 fF, the synthesis input's pad_coil 50 fF}}

test case-pad-differs {an rfout pad of 200 fF fails} -body {
    pad_problems [file join $cases pads_pad_differs.sp] $estimates
} -result {{cpad is 200 fF, the synthesis input's pad 150 fF}}

test case-no-coil-pin {a deck with the coil and no coil pin fails} -body {
    pad_problems [file join $cases pads_no_coil_pin.sp] $estimates
} -result {{no cpad_coil}}

test case-coil-pin-elsewhere {a coil pin on rfout fails} -body {
    pad_problems [file join $cases pads_coil_pin_elsewhere.sp] $estimates
} -result {{cpad_coil sits on rfout, not on the coil's node (coil)}}

test case-included-pad {a pad in an included top level is found} -body {
    pad_problems [file join $cases pads_included.sp] $estimates
} -result {}

test case-missing-deck {a missing deck fails} -body {
    pad_problems [file join $cases pads_absent.sp] $estimates
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
