# Isolated p-well junction insertion

source [file join [file dirname [file normalize [info script]]] extraction.tcl]

namespace eval well {
    variable names {pwell_area_um2 pwell_perimeter_um pwell_ohm dnwell_ohm dnwell_area_um2 dnwell_perimeter_um}

    # Magic's SKY130 extraction counts p-well over deep n-well at this rate,
    # in fF/um2, with no sidewall
    variable magicRate 0.120

    # The kit's junction model is copied under this name with its rs set to
    # 0. Its rs of 900e-12 ohm is too small for ngspice to resolve: the
    # junction's DC current is lost, the core's operating point with en low
    # fails, and a transient then stalls. The p-well and deep n-well
    # resistors carry the junction's series loss. The copy cannot sit in the
    # extraction, where signoff takes only kit devices, resistors and
    # capacitors, so the benches place it on the extraction's well nodes.
    variable kitDiode sky130_fd_pr__model__parasitic__diode_pw2dn
    variable diode mahos_pw2dn
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Read the well estimate that the drawing script writes beside the GDS
proc well::read_estimate {path} {
    variable names
    if {![file readable $path]} { error "well: no well estimate $path (run make layout)" }
    set f [open $path]
    set text [read $f]
    close $f
    set number {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
    set est [dict create]
    set comments {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "#"} {
            lappend comments [string trim [string range $line 1 end]]
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} { error "well: $path line $lineno is not a name and a value: $line" }
        lassign $words name value
        if {$name ni $names} { error "well: $path line $lineno has an unknown name '$name'" }
        if {[dict exists $est $name]} { error "well: $path line $lineno repeats $name" }
        if {![regexp $number $value] || $value <= 0} {
            error "well: $path line $lineno has a bad value '$value' for $name"
        }
        dict set est $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $est $name]} { error "well: $path has no $name" }
    }
    dict set est comments $comments
    return $est
}

# The kit's junction model from its combined models, renamed and with rs 0
proc well::kit_model {pdk} {
    variable kitDiode
    variable diode
    set path [file join $pdk sky130A libs.tech combined continuous models_diodes.spice]
    if {![file readable $path]} { error "well: no kit diode models $path (set PDK_ROOT)" }
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp "\\.subckt\\s+$kitDiode\\s.*?\\.ends\\s+$kitDiode" $text block]} {
        error "well: $path has no subcircuit $kitDiode"
    }
    set lines [list "* $kitDiode from the kit's combined models, with rs 0"]
    set zeroed 0
    foreach line [split $block \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} continue
        if {[regexp {^\+\s*rs\s*=} $line]} {
            set line "+ rs = 0"
            incr zeroed
        }
        lappend lines [string map [list $kitDiode $diode] $line]
    }
    if {$zeroed != 1} { error "well: $kitDiode in $path has $zeroed rs lines, expected one" }
    return $lines
}

# SPICE number with an optional scale suffix
proc well::number {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "well: '$text' is not a number"
    }
    if {$suffix eq ""} { return [expr {double($value)}] }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# Value of a name=value parameter of a device line, or DEFAULT
proc well::parameter {words name default} {
    foreach word $words {
        if {[regexp -nocase "^${name}=(.+)\$" $word -> value]} { return [number $value] }
    }
    return $default
}

# Junction lines of the loop-gain bench: the p-well and deep n-well paths as
# plain resistors, which is enough for an estimate, and the junction between
# the wells' own nodes
proc well::junction {est psource nsink} {
    variable diode
    return [list \
        "* isolated p-well to deep n-well junction from layout/well.tcl, its paths to the taps" \
        "* as plain resistors, since an estimate needs no kit resistor" \
        [format "rwell_pwell %s pwell %g" $psource [dict get $est pwell_ohm]] \
        [format "xwell_junction pwell dnwell %s area=%g perim=%g" $diode \
            [dict get $est pwell_area_um2] [dict get $est pwell_perimeter_um]] \
        [format "rwell_dnwell dnwell %s %g" $nsink [dict get $est dnwell_ohm]]]
}

# Find sa and sb: the sources of the split device, whose segments have their
# drains on vdd and their gates on coil; segment A is the wider
proc well::split_device {lines top end} {
    set sources [dict create]
    set bodies [dict create]
    for {set i $top} {$i < $end} {incr i} {
        set words [regexp -all -inline {\S+} [lindex $lines $i]]
        if {[llength $words] < 6 || [string index [lindex $words 0] 0] ni {X x}} continue
        lassign $words - drain gate source body model
        if {$model ne "sky130_fd_pr__nfet_01v8" || $drain ne "vdd" || $gate ne "coil"} continue
        set width [expr {[parameter $words w 0] * [parameter $words m 1]}]
        set sum [expr {[dict exists $sources $source] ? [dict get $sources $source] : 0.0}]
        dict set sources $source [expr {$sum + $width}]
        dict set bodies $source $body
    }
    if {[dict size $sources] == 0} {
        error "well: no sa net, since no nfet_01v8 has its drain on vdd and its gate on coil"
    }
    if {[dict size $sources] != 2} {
        error "well: the split device has [dict size $sources] source nets ([dict keys $sources]), expected sa and sb"
    }
    set order [lsort -real -decreasing -stride 2 -index 1 $sources]
    lassign $order sa - sb -
    return [dict create sa $sa sb $sb body [lsort -unique [dict values $bodies]] \
        widths [dict create sa [dict get $sources $sa] sb [dict get $sources $sb]]]
}

# Insert the junction into a merged extraction. The split device's sources
# are renamed sa and sb, so that benches can probe them (xcore.sa).
proc well::insert {netlist est} {
    variable magicRate
    lassign [extraction::core_lines $netlist well] lines top end

    # Find the split device and check the new names are free
    set found [split_device $lines $top $end]
    set rename [dict create [dict get $found sa] sa [dict get $found sb] sb]
    set used [dict create]
    for {set i $top} {$i < $end} {incr i} {
        foreach word [regexp -all -inline {\S+} [lindex $lines $i]] { dict set used $word 1 }
    }
    foreach name {sa sb pwell dnwell} {
        if {[dict exists $used $name] && ![dict exists $rename $name]} {
            error "well: $netlist already has a net $name that is not the split device's source"
        }
    }

    # Check that c1 joins coil to sa
    set c1 0
    for {set i $top} {$i < $end} {incr i} {
        set words [regexp -all -inline {\S+} [lindex $lines $i]]
        if {[lsearch -exact $words sky130_fd_pr__cap_mim_m3_1] == 3 && [lsort [lrange $words 1 2]] eq [lsort [list coil [dict get $found sa]]]} {
            incr c1
        }
    }
    if {!$c1} { error "well: no MIM joins coil to the split device's source [dict get $found sa], so it is not sa" }

    # Rename the sources
    set copy {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {$i > $top && $i < $end && [string index $line 0] ne "*"} {
            set line [join [lmap word [regexp -all -inline {\S+} $line] {
                expr {[dict exists $rename $word] ? [dict get $rename $word] : $word}
            }]]
        }
        lappend copy $line
    }

    # Find the sa-vdd capacitance
    set capacitors {}
    set total 0.0
    for {set i $top} {$i < $end} {incr i} {
        set words [regexp -all -inline {\S+} [lindex $copy $i]]
        if {[llength $words] != 4 || [string index [lindex $words 0] 0] ni {C c}} continue
        if {[lsort [lrange $words 1 2]] ne {sa vdd}} continue
        set value [number [lindex $words 3]]
        lappend capacitors $i $value
        set total [expr {$total + $value}]
    }

    # Take off the share that Magic counted for the p-well over deep n-well.
    # Magic builds p-well back only under taps and diffusion, so the drawn
    # area removes at most a little more than it counted.
    set bodies [dict get $found body]
    if {$bodies ne [dict get $found sa]} {
        error "well: the split device's bodies are on $bodies, not on sa, so the drawing has no p-well tapped to sa"
    }
    set share [expr {$magicRate * [dict get $est pwell_area_um2] * 1e-15}]
    if {$total < $share} {
        error [format "well: the extraction holds %.2f fF between sa and vdd, less than Magic's %.2f fF for the drawn p-well" \
            [expr {$total * 1e15}] [expr {$share * 1e15}]]
    }
    lassign [lsort -real -decreasing -stride 2 -index 1 $capacitors] index value
    set words [regexp -all -inline {\S+} [lindex $copy $index]]
    lset words 3 [format %.5gf [expr {($value - $share) * 1e15}]]
    lset copy $index [join $words]

    # Add the well paths before .ends
    set name [lindex [regexp -all -inline {\S+} [lindex $copy $index]] 0]
    set paths [list \
        [format "* %s (sa to vdd) is %.2f fF under the extraction's value, Magic's share of the p-well." \
            $name [expr {$share * 1e15}]] \
        "* The p-well and deep n-well paths to their taps from layout/well.tcl, as plain resistors," \
        "* since an estimate needs no kit resistor. The benches place the junction on pwell and dnwell." \
        [format "Rwell_pwell sa pwell %g" [dict get $est pwell_ohm]] \
        [format "Rwell_dnwell dnwell vdd %g" [dict get $est dnwell_ohm]]]
    set result [concat [lrange $copy 0 [expr {$end - 1}]] $paths [lrange $copy $end end]]
    return [dict create text [join $result \n] found $found sa_vdd $total removed $share]
}

# Copy a bench of the whole core with the junction on the core's well nodes
proc well::bench {path est model} {
    variable diode
    if {![file readable $path]} { error "well: no bench $path" }
    set f [open $path]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set index [lsearch -all -regexp $lines {^x\S*\s.*\smahos_core\s*$}]
    if {[llength $index] != 1} { error "well: $path has [llength $index] mahos_core instances, expected one" }
    set index [lindex $index 0]
    set core [lindex [regexp -all -inline {\S+} [lindex $lines $index]] 0]
    set junction [list \
        "* isolated p-well to deep n-well junction on the core's well nodes, from layout/well.tcl" \
        [format "Xwell_junction %s.pwell %s.dnwell %s area=%g perim=%g" $core $core $diode \
            [dict get $est pwell_area_um2] [dict get $est pwell_perimeter_um]] \
        "" {*}$model]
    set lines [linsert $lines [expr {$index + 1}] {*}$junction]
    lset lines 0 "[lindex $lines 0], with the isolated p-well junction"
    return [join $lines \n]
}

# Copy the loop-gain bench with its cwell_sa estimate replaced by the junction
proc well::loopgain {bench est model} {
    if {![file readable $bench]} { error "well: no bench $bench" }
    set f [open $bench]
    set lines [split [read $f] \n]
    close $f
    set index [lsearch -all -regexp $lines {^cwell_sa\s}]
    if {[llength $index] != 1} { error "well: $bench has [llength $index] cwell_sa lines, expected one" }
    set index [lindex $index 0]
    lassign [regexp -all -inline {\S+} [lindex $lines $index]] - psource nsink
    set first $index
    if {$index > 0 && [string match "\\**p-well*" [lindex $lines $index-1]]} { incr first -1 }
    set lines [lreplace $lines $first $index {*}[junction $est $psource $nsink] "" {*}$model]
    lset lines 0 "* Mahos small-signal loop gain at the gate, with the isolated p-well junction"
    return [join $lines \n]
}

# Write a file through a temporary name, with one newline at its end
proc well::write {path text} {
    extraction::write $path [string trimright $text \n] well
}

proc well::main {argv} {
    variable root
    if {[llength $argv] != 3} {
        error "usage: tclsh layout/well.tcl NETLIST ESTIMATE OUTDIR"
    }
    lassign $argv netlist estimate outdir
    puts "well: reading $estimate and $netlist"
    set est [read_estimate $estimate]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set model [kit_model $pdk]
    set made [insert $netlist $est]
    set found [dict get $made found]

    # Report what was found and changed
    puts [format "well: sa is %s (%g um of segment A), sb is %s (%g um of segment B), bodies on %s" \
        [dict get $found sa] [dict get $found widths sa] [dict get $found sb] [dict get $found widths sb] [dict get $found body]]
    puts [format "well: junction %g um2 and %g um behind %g ohm of p-well and %g ohm of deep n-well" \
        [dict get $est pwell_area_um2] [dict get $est pwell_perimeter_um] [dict get $est pwell_ohm] [dict get $est dnwell_ohm]]
    puts [format "well: sa to vdd %.2f fF in the extraction, less %.2f fF that Magic counted for the p-well" \
        [expr {[dict get $made sa_vdd] * 1e15}] [expr {[dict get $made removed] * 1e15}]]

    write [file join $outdir mahos_core.spice] [dict get $made text]
    foreach name {power startup} {
        write [file join $outdir $name.sp] [bench [file join $root bench $name.sp] $est $model]
    }
    write [file join $outdir loopgain.sp] [loopgain [file join $root bench loopgain.sp] $est $model]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {well::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
