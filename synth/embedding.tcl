# Embedding helpers shared by synthesis, check and tests

namespace eval mim {
    # Typical cap_mim_m3_1: 2 fF/um2 with 0.15 um added to each side
    variable density 2e-15
    variable grow 0.15

    proc capacitance {w l} {
        variable density; variable grow
        expr {$density*($w+$grow)*($l+$grow)}
    }

    # Drawn sides for capacitance c, square when that gives sides of at
    # least minside, else minside wide. Sides are rounded to 0.01 um.
    proc size {c {minside 0}} {
        variable density; variable grow
        set side [expr {sqrt($c/$density) - $grow}]
        if {$side >= $minside} {
            set side [expr {round($side*100)/100.0}]
            return [list $side $side]
        }
        set w [expr {double($minside)}]
        set l [expr {round(($c/$density/($w+$grow) - $grow)*100)/100.0}]
        if {$l <= 0} {error "capacitance $c is too small for a MIM $w um wide"}
        return [list $w $l]
    }

    # Equal units for capacitance c, at least count of them and as many
    # more as keep both sides within maxside; returns count, w and l
    variable maxside 30
    proc array {c count {minside 0}} {
        variable maxside
        for {set n [expr {max(1, $count)}]} {$n <= 1000} {incr n} {
            lassign [size [expr {$c/$n}] $minside] w l
            if {$w <= $maxside && $l <= $maxside} {return [list $n $w $l]}
        }
        error "capacitance $c needs more than 1000 MIM units"
    }
}

namespace eval xfmr {
    # Series connection of two admittances
    proc series {ya yb} {
        set sum [cx::add $ya $yb]
        if {[cx::abs $sum] == 0} {return [cx::new 0 0]}
        cx::div [cx::mul $ya $yb] $sum
    }

    # Admittance at rfout: the load, the fixed capacitance (pad and wire),
    # the cl MIM, and cl_low in series with the switch's admittance
    proc shunt_admittance {cfixed cl cllow yswitch w {rload 50.0}} {
        set y [cx::new [expr {1.0/$rload}] [expr {$w*($cfixed + $cl)}]]
        if {$cllow > 0} {set y [cx::add $y [series [cx::new 0 [expr {$w*$cllow}]] $yswitch]]}
        return $y
    }

    # Admittance at the gate: cc in series with the admittance at rfout
    proc gate_admittance {cc yshunt w} {
        series [cx::new 0 [expr {$w*$cc}]] $yshunt
    }

    # Transformer for gate conductance g in the high range (switch open,
    # admittance yoff) and glow in the low range (switch closed, yon). The
    # cl MIM brings the high range's whole shunt capacitance up to cc; it is
    # left out when the pad, the wire and the open switch branch already
    # reach that, or leave less than 20 fF. Returns cc, cl, cl_low and the
    # gate capacitance of each range.
    proc design_ranges {g glow cfixed yoff yon w {rload 50.0}} {
        set cllow 1e-12
        for {set pass 0} {$pass < 50} {incr pass} {
            set cbranch [expr {[cx::im [series [cx::new 0 [expr {$w*$cllow}]] $yoff]]/$w}]
            set lo 1e-15; set hi 20e-12
            for {set i 0} {$i < 200} {incr i} {
                set mid [expr {sqrt($lo*$hi)}]
                set cl [MimShunt $mid $cfixed $cbranch]
                if {[cx::re [gate_admittance $mid [shunt_admittance $cfixed $cl $cllow $yoff $w $rload] $w]] < $g} {set lo $mid} else {set hi $mid}
            }
            set cc [expr {sqrt($lo*$hi)}]
            set cl [MimShunt $cc $cfixed $cbranch]
            if {[cx::re [gate_admittance $cc [shunt_admittance $cfixed $cl 0 $yon $w $rload] $w]] <= $glow} {
                error "no cl_low lowers the gate load to [format %.3g $glow] S"
            }
            set lo 0.0; set hi 100e-12
            for {set i 0} {$i < 200} {incr i} {
                set mid [expr {0.5*($lo+$hi)}]
                if {[cx::re [gate_admittance $cc [shunt_admittance $cfixed $cl $mid $yon $w $rload] $w]] > $glow} {set lo $mid} else {set hi $mid}
            }
            set next [expr {0.5*($lo+$hi)}]
            set done [expr {abs($next - $cllow) < 1e-18}]
            set cllow $next
            if {$done} break
        }
        set yhigh [gate_admittance $cc [shunt_admittance $cfixed $cl $cllow $yoff $w $rload] $w]
        set ylow [gate_admittance $cc [shunt_admittance $cfixed $cl $cllow $yon $w $rload] $w]
        if {abs([cx::re $yhigh]/$g - 1) > 1e-4 || abs([cx::re $ylow]/$glow - 1) > 1e-4} {
            error "no transformer reaches [format %.3g $g] S and [format %.3g $glow] S"
        }
        list $cc $cl $cllow [expr {[cx::im $yhigh]/$w}] [expr {[cx::im $ylow]/$w}]
    }

    proc MimShunt {cc cfixed cbranch} {
        set cl [expr {$cc - $cfixed - $cbranch}]
        expr {$cl >= 20e-15 ? $cl : 0.0}
    }
}

namespace eval netlist {
    # Instance lines of a SPICE file as a dict from instance name to
    # {nodes params}, continuation lines joined
    proc instances {path} {
        parse [read_text $path]
    }

    proc parse {text} {
        set text [regsub -all {\n\+} $text " "]
        set result {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string match {[*.]*} $line]} continue
            set fields [regexp -all -inline {\S+} $line]
            set name [string tolower [lindex $fields 0]]
            set nodes {}
            set params {}
            foreach field [lrange $fields 1 end] {
                if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $field -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $field
                }
            }
            dict set result $name [list $nodes $params]
        }
        return $result
    }

    # Leg currents of a mirror: the reference diode (drain and gate on
    # iref) carries iref, and legs A and B (drains drain_a and drain_b)
    # carry iref times their finger count over the reference's. Every
    # finger must match the reference's width and length.
    proc mirror_legs {path iref} {
        set counts [dict create iref 0 drain_a 0 drain_b 0]
        set unit {}
        dict for {name entry} [instances $path] {
            lassign $entry nodes params
            if {[lindex $nodes end] ne "sky130_fd_pr__nfet_01v8"} continue
            lassign $nodes drain gate
            if {$gate ne "iref" || ![dict exists $counts $drain]} continue
            set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
            set finger [list [expr {[dict get $params w]/double($nf)}] [expr {double([dict get $params l])}]]
            if {$unit eq ""} {
                set unit $finger
            } elseif {abs([lindex $finger 0] - [lindex $unit 0]) > 1e-9 || [lindex $finger 1] != [lindex $unit 1]} {
                error "$path: $name has fingers of [join $finger { by }] um, the reference [join $unit { by }] um"
            }
            dict incr counts $drain $nf
        }
        set reference [dict get $counts iref]
        if {$reference == 0} {error "$path has no reference diode on iref"}
        list [expr {$iref*[dict get $counts drain_a]/double($reference)}] [expr {$iref*[dict get $counts drain_b]/double($reference)}]
    }

    # Typical capacitance of a MIM instance
    proc mim {instances name} {
        if {![dict exists $instances $name]} {error "instance $name not found"}
        lassign [dict get $instances $name] nodes params
        if {[lindex $nodes end] ne "sky130_fd_pr__cap_mim_m3_1"} {error "$name is not a cap_mim_m3_1"}
        foreach key {w l} {
            if {![dict exists $params $key] || ![string is double -strict [dict get $params $key]]} {
                error "$name has no numeric $key"
            }
        }
        mim::capacitance [dict get $params w] [dict get $params l]
    }

    # Units of the MIM array named prefix (the instance itself, or prefix
    # followed by a unit number) as {name w l}, in unit order
    proc mim_units {instances prefix} {
        set units {}
        foreach name [lsort -dictionary [dict keys $instances]] {
            if {![regexp "^[string tolower $prefix]\\d*\$" $name]} continue
            mim $instances $name
            lassign [dict get $instances $name] nodes params
            lappend units [list $name [dict get $params w] [dict get $params l]]
        }
        return $units
    }

    # Typical capacitance of a MIM array, summed over its units
    proc mim_total {instances prefix} {
        set total 0.0
        foreach unit [mim_units $instances $prefix] {
            set total [expr {$total + [mim $instances [lindex $unit 0]]}]
        }
        return $total
    }

    # Plain capacitors among the instances
    proc capacitors {instances} {
        lsearch -all -inline -glob [dict keys $instances] {c*}
    }

    # Line of instance NAME of parsed CELLS. With NODES, the instance is
    # connected to them instead of its own nodes (its model kept); with AS,
    # it takes that name.
    proc line {cells name {nodes {}} {as {}}} {
        if {![dict exists $cells $name]} {error "no instance $name"}
        lassign [dict get $cells $name] own params
        if {[llength $nodes]} {lappend nodes [lindex $own end]} else {set nodes $own}
        set line "[expr {$as eq {} ? $name : $as}] [join $nodes]"
        dict for {key value} $params {append line " $key=$value"}
        return $line
    }

    # Netlist line with a MOS device wider than WIDTH_MAX split into equal
    # parallel parts of whole fingers, keeping its total width and
    # junctions; other lines are returned as they are
    proc split_wide_mos {text width_max} {
        set cells [parse $text]
        if {[dict size $cells] != 1} {return $text}
        set name [lindex [dict keys $cells] 0]
        lassign [dict get $cells $name] nodes params
        if {![string match sky130_fd_pr__?fet_* [lindex $nodes end]] || ![dict exists $params w]} {return $text}
        set width [spice_number [dict get $params w]]
        if {$width <= $width_max} {return $text}
        set fingers [expr {[dict exists $params nf] ? int([dict get $params nf]) : 1}]
        for {set parts [expr {int(ceil($width/$width_max))}]} {$parts <= $fingers && $fingers % $parts} {incr parts} {}
        if {$parts > $fingers} {error "$name: $fingers finger(s) of [format %g $width] um in total cannot be split below $width_max um"}
        foreach key {w ad as pd ps} {
            if {[dict exists $params $key]} {dict set params $key [format %.6g [expr {[spice_number [dict get $params $key]]/$parts}]]}
        }
        dict set params nf [expr {$fingers/$parts}]
        dict set cells $name [list $nodes $params]
        set lines {}
        for {set part 1} {$part <= $parts} {incr part} {
            lappend lines [line $cells $name {} ${name}_$part]
        }
        join $lines \n
    }

    # Value of a plain element such as a capacitor, inductor or resistor
    proc value {instances name} {
        if {![dict exists $instances $name]} {error "instance $name not found"}
        lassign [dict get $instances $name] nodes params
        spice_number [lindex $nodes end]
    }
}

# Whole text of a file
proc read_text {path} {
    if {![file readable $path]} {error "cannot read $path"}
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Lines of a data text that hold something, as {line-number fields};
# blank lines and lines starting with # are skipped
proc data_lines {text} {
    set result {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend result [list $lineno [regexp -all -inline {\S+} $line]]
    }
    return $result
}

# SPICE number with an optional scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> number suffix]} {
        error "not a SPICE number: '$text'"
    }
    if {$suffix eq ""} {return [expr {double($number)}]}
    return [expr {$number*[dict get $scales [string tolower $suffix]]}]
}

namespace eval yfile {
    # Y-parameters from text lines "yIJ real imag" (siemens); exactly the
    # four of y11 y12 y21 y22, each once
    proc parse {text {source "Y-parameter text"}} {
        set found {}
        foreach entry [data_lines $text] {
            lassign $entry lineno fields
            set name [string tolower [lindex $fields 0]]
            if {![regexp {^y[12][12]$} $name]} {error "$source line $lineno: unknown entry '[lindex $fields 0]'"}
            if {[llength $fields] != 3} {error "$source line $lineno: $name needs a real and an imaginary part"}
            foreach value [lrange $fields 1 2] {
                if {![string is double -strict $value]} {error "$source line $lineno: '$value' is not a number"}
            }
            if {[dict exists $found $name]} {error "$source line $lineno: $name given twice"}
            dict set found $name [cx::new [lindex $fields 1] [lindex $fields 2]]
        }
        if {[dict size $found] != 4} {
            error "$source: found [dict size $found] Y-parameters, expected 4 (y11 y12 y21 y22)"
        }
        return [list [dict get $found y11] [dict get $found y12] [dict get $found y21] [dict get $found y22]]
    }

    proc read {path} {
        parse [read_text $path] $path
    }
}

namespace eval estimates {
    # Names of the synthesis input: the rfout pad, the coil's connection at
    # the gate, the wiring of each node, the isolated p-well's junction that
    # extraction misses, and the share of a MIM's value that extraction adds
    # between its plates
    variable names {pad pad_coil wire_coil wire_sa well_sa wire_sb wire_rfout wire_det wire_ref wire_lowsw wire_tap mim_fringe}

    # Key of an estimate in the report
    proc key {name} {
        expr {$name eq "mim_fringe" ? $name : "${name}_f"}
    }

    # Capacitance estimates from "name value" lines, values in farads with
    # an optional SPICE suffix; every name exactly once
    proc parse {text {source "estimates"}} {
        variable names
        set found {}
        foreach entry [data_lines $text] {
            lassign $entry lineno fields
            set name [lindex $fields 0]
            if {$name ni $names} {error "$source line $lineno: unknown estimate '$name'"}
            if {[llength $fields] != 2} {error "$source line $lineno: $name needs exactly one value"}
            if {[dict exists $found $name]} {error "$source line $lineno: $name given twice"}
            if {[catch {spice_number [lindex $fields 1]} value]} {error "$source line $lineno: $value"}
            if {$name eq "mim_fringe"} {
                if {$value < 0 || $value >= 0.2} {
                    error "$source line $lineno: mim_fringe = [lindex $fields 1] is outside 0 to 0.2"
                }
                dict set found $name $value
                continue
            }
            # Refuse 1 pF or more, which is a lost suffix (150 reads as 150 F)
            if {$value < 0 || $value >= 1e-12} {
                error "$source line $lineno: $name = [lindex $fields 1] is outside 0 to 1 pF"
            }
            dict set found $name $value
        }
        foreach name $names {
            if {![dict exists $found $name]} {error "$source: no estimate for $name"}
        }
        return $found
    }

    proc read {path} {
        parse [read_text $path] $path
    }
}

namespace eval report {
    # Values of "key = number" lines in the report
    proc values {path} {
        set text [read_text $path]
        set result {}
        foreach line [split $text \n] {
            if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]} {
                dict set result $key $value
            }
        }
        dict set result _text $text
        return $result
    }

    proc word {values key} {
        if {![dict exists $values $key]} {error "report has no '$key'"}
        dict get $values $key
    }

    proc number {values key} {
        set value [word $values $key]
        if {![string is double -strict $value]} {error "report value $key = '$value' is not a number"}
        return $value
    }

    # Y-parameter block between "begin yparams" and "end yparams"
    proc yparams {values} {
        set text [dict get $values _text]
        if {![regexp {begin yparams\n(.*?)\nend yparams} $text -> block]} {error "report has no Y-parameter block"}
        yfile::parse $block "report Y-parameters"
    }
}
