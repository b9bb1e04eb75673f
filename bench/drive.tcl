# Control drive check

namespace eval drive {
    # Control inputs of mahos_core that the logic drives
    variable controls {on_a on_b low_on hold_rst}
    # Bench pads that stand for the logic's own inputs
    variable pads {en_pad en range_pad range_hi}
}

# Kit-cell drivers of FILE's nets, as a dict of output net to {cell inputs}.
# Supply pins are dropped: every cell used here ends in VGND VNB VPB VPWR and
# its one output.
proc drive::drivers {file} {
    if {![file readable $file]} {
        error "drive: cannot read $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp -nocase {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set cell [lindex $words end]
        if {![string match sky130_fd_sc_hd__* $cell]} continue
        if {[llength $words] < 7} {
            error "drive: $file: a kit cell with too few pins: $line"
        }
        set output [lindex $words end-1]
        set inputs [lrange $words 1 end-6]
        if {[dict exists $result $output]} {
            error "drive: $file: $output has two drivers"
        }
        dict set result $output [list [string range $cell 17 end] $inputs]
    }
    return $result
}

# Drivers of the control inputs in the logic netlist, which must hold the
# whole mahos_ctrl subcircuit and drive every control input
proc drive::logic {file} {
    variable controls
    if {![file readable $file]} {
        error "drive: cannot read $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt mahos_ctrl } $text] || ![regexp -line {^\.ends mahos_ctrl} $text]} {
        error "drive: $file holds no complete mahos_ctrl subcircuit"
    }
    set found [drivers $file]
    foreach net $controls {
        if {![dict exists $found $net]} {
            error "drive: $file drives no $net"
        }
    }
    return $found
}

# Compare each control input driven in FILES with the logic netlist LOGIC.
# A bench's pad nets stand for the logic's inputs. Returns the list of
# mismatches, empty when every driver matches. With -all, FILES together
# must drive every control input.
proc drive::compare {logic files {all ""}} {
    variable controls
    variable pads
    set reference [drive::logic $logic]
    set mismatches {}
    set driven {}
    foreach file $files {
        set found [drivers $file]
        foreach net $controls {
            if {![dict exists $found $net]} continue
            lappend driven $net
            lassign [dict get $found $net] cell inputs
            set inputs [lmap input $inputs {expr {[dict exists $pads $input] ? [dict get $pads $input] : $input}}]
            lassign [dict get $reference $net] logicCell logicInputs
            if {$cell ne $logicCell || $inputs ne $logicInputs} {
                lappend mismatches "$file: $net from $cell ($inputs), the logic has $logicCell ($logicInputs)"
            }
        }
    }
    if {$all eq "-all"} {
        foreach net $controls {
            if {$net ni $driven} {
                lappend mismatches "no bench file drives $net"
            }
        }
    }
    return $mismatches
}
