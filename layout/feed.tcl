# Decoupling gate feed network

source [file join [file dirname [file normalize [info script]]] extraction.tcl]

namespace eval feed {}

# Read the feed estimate that the drawing script writes beside the GDS
proc feed::read_estimate {path} {
    if {![file readable $path]} { error "feed: no feed estimate $path (run make layout)" }
    set f [open $path]
    set text [read $f]
    close $f
    set est [dict create finger {} bars {} feeds {}]
    set number {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        set shape [dict create finger 2 bar 7 feed 4]
        set kind [lindex $words 0]
        if {![dict exists $shape $kind] || [llength $words] != [dict get $shape $kind]} {
            error "feed: $path line $lineno is not a finger, bar or feed line: $line"
        }
        set names [expr {$kind eq "finger" ? 0 : 1}]
        foreach word [lrange $words [expr {$names + 1}] end] {
            if {![regexp $number $word]} { error "feed: $path line $lineno has a bad number '$word': $line" }
        }
        switch $kind {
            finger { dict set est finger [lindex $words 1] }
            bar {
                lassign $words - name row x0 pitch count rpitch
                if {$count < 1 || $pitch <= 0} { error "feed: $path line $lineno has no fingers: $line" }
                dict set est bars $name [dict create row $row x0 $x0 pitch $pitch count $count rpitch $rpitch]
            }
            feed {
                lassign $words - name x ohm
                if {![dict exists $est bars $name]} { error "feed: $path line $lineno feeds an unknown bar $name" }
                dict lappend est feeds [list $name $x $ohm]
            }
        }
    }
    if {[dict get $est finger] eq ""} { error "feed: $path has no finger line" }
    if {[dict size [dict get $est bars]] == 0} { error "feed: $path has no bar" }
    dict for {name bar} [dict get $est bars] {
        set fed 0
        foreach item [dict get $est feeds] { if {[lindex $item 0] eq $name} { incr fed } }
        if {!$fed} { error "feed: bar $name has no feed" }
    }
    return $est
}

# Fingers of each row (the two bars of a row serve the same fingers)
proc feed::rows {est} {
    set rows {}
    dict for {name bar} [dict get $est bars] {
        set row [dict get $bar row]
        if {[dict exists $rows $row] && [dict get $rows $row] != [dict get $bar count]} {
            error "feed: the bars of row $row serve different finger counts"
        }
        dict set rows $row [dict get $bar count]
    }
    return $rows
}

# Split a row's fingers into sections: first finger and count of each
proc feed::sections {count n} {
    set n [expr {min($n, $count)}]
    set out {}
    set first 0
    for {set s 0} {$s < $n} {incr s} {
        set next [expr {($s + 1) * $count / $n}]
        lappend out [list $first [expr {$next - $first}]]
        set first $next
    }
    return $out
}

# The network as resistors between named nodes, with vdd the feed node.
# Returns a dict: resistors {name a b ohm ...}, gates {row {node fingers ...}}
# and each row's own resistors under rowres
proc feed::network {est nsec} {
    set rend [dict get $est finger]
    set resistors {}
    set gates {}
    set rowres {}
    set rows [feed::rows $est]
    dict for {row count} $rows {
        set secs [feed::sections $count $nsec]
        set list {}
        set s 0
        foreach sec $secs {
            lappend list "g${row}_$s" [lindex $sec 1]
            incr s
        }
        dict set gates $row $list
    }
    dict for {name bar} [dict get $est bars] {
        dict with bar {}
        set secs [feed::sections $count $nsec]
        set centres {}
        set s 0
        foreach sec $secs {
            lassign $sec first n
            set xc [expr {$x0 + ($first + ($n - 1) / 2.0) * $pitch}]
            lappend centres $xc
            dict lappend rowres $row "rg_${name}_$s" "b${name}_$s" "g${row}_$s" [expr {double($rend) / $n}]
            if {$s > 0} {
                set dx [expr {$xc - [lindex $centres end-1]}]
                dict lappend rowres $row "rb_${name}_$s" "b${name}_[expr {$s - 1}]" "b${name}_$s" [expr {double($rpitch) * $dx / $pitch}]
            }
            incr s
        }
        set k 0
        foreach item [dict get $est feeds] {
            lassign $item bname x ohm
            if {$bname ne $name} continue
            set best 0
            for {set i 1} {$i < [llength $centres]} {incr i} {
                if {abs($x - [lindex $centres $i]) < abs($x - [lindex $centres $best])} { set best $i }
            }
            set dx [expr {abs($x - [lindex $centres $best])}]
            dict lappend rowres $row "rf_${name}_$k" vdd "b${name}_$best" [expr {$ohm + double($rpitch) * $dx / $pitch}]
            incr k
        }
    }
    dict for {row list} $rowres { lappend resistors {*}$list }
    return [dict create resistors $resistors gates $gates rowres $rowres]
}

# Low-frequency series resistance of each row: the power lost in the network
# when every finger draws the same current, over the current squared
proc feed::row_esr {net} {
    set result {}
    dict for {row list} [dict get $net gates] {
        set index {}
        set total 0
        foreach {node n} $list { incr total $n }
        set nodes {}
        set own [dict get $net rowres $row]
        foreach {name a b ohm} $own {
            foreach node [list $a $b] {
                if {$node ne "vdd" && ![dict exists $index $node]} {
                    dict set index $node [llength $nodes]
                    lappend nodes $node
                }
            }
        }
        set size [llength $nodes]
        set g [lrepeat $size [lrepeat $size 0.0]]
        foreach {name a b ohm} $own {
            set y [expr {1.0 / $ohm}]
            set ia [expr {$a eq "vdd" ? -1 : [dict get $index $a]}]
            set ib [expr {$b eq "vdd" ? -1 : [dict get $index $b]}]
            if {$ia >= 0} { lset g $ia $ia [expr {[lindex $g $ia $ia] + $y}] }
            if {$ib >= 0} { lset g $ib $ib [expr {[lindex $g $ib $ib] + $y}] }
            if {$ia >= 0 && $ib >= 0} {
                lset g $ia $ib [expr {[lindex $g $ia $ib] - $y}]
                lset g $ib $ia [expr {[lindex $g $ib $ia] - $y}]
            }
        }
        set current [lrepeat $size 0.0]
        foreach {node n} $list { lset current [dict get $index $node] [expr {double($n) / $total}] }
        set v [feed::solve $g $current]
        set power 0.0
        foreach {node n} $list { set power [expr {$power + double($n) / $total * [lindex $v [dict get $index $node]]}] }
        dict set result $row $power
    }
    return $result
}

# Gaussian elimination with partial pivoting
proc feed::solve {a b} {
    set n [llength $b]
    for {set k 0} {$k < $n} {incr k} {
        set p $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $p $k])} { set p $i }
        }
        if {abs([lindex $a $p $k]) < 1e-15} { error "feed: a node of the network has no path to vdd" }
        if {$p != $k} {
            set row [lindex $a $k]; lset a $k [lindex $a $p]; lset a $p $row
            set t [lindex $b $k]; lset b $k [lindex $b $p]; lset b $p $t
        }
        set pivot [lindex $a $k $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set m [expr {[lindex $a $i $k] / $pivot}]
            if {$m == 0} continue
            set rowi [lindex $a $i]
            set rowk [lindex $a $k]
            for {set j $k} {$j < $n} {incr j} { lset rowi $j [expr {[lindex $rowi $j] - $m * [lindex $rowk $j]}] }
            lset a $i $rowi
            lset b $i [expr {[lindex $b $i] - $m * [lindex $b $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set sum [expr {$sum - [lindex $a $i $j] * [lindex $x $j]}] }
        lset x $i [expr {$sum / [lindex $a $i $i]}]
    }
    return $x
}

# Insert the network into a merged extraction: the decoupling devices (gate
# on vdd, the rest on vss, l=2) are split by section with their gates on
# the network's nodes
proc feed::insert {netlist est nsec} {
    lassign [extraction::core_lines $netlist feed] lines top end

    # Find the decoupling devices
    set found {}
    set fingers 0
    for {set i $top} {$i < $end} {incr i} {
        set words [regexp -all -inline {\S+} [lindex $lines $i]]
        if {[llength $words] < 6 || [string index [lindex $words 0] 0] ni {X x}} continue
        lassign $words inst d g s b model
        if {$model ne "sky130_fd_pr__nfet_01v8" || $g ne "vdd" || "$d$s$b" ne "vssvssvss"} continue
        if {![regexp -nocase {\sl=2(\s|$)} [lindex $lines $i]]} continue
        set m 1
        regexp -nocase {\sm=([0-9]+)} [lindex $lines $i] -> m
        incr fingers $m
        lappend found $i
    }
    if {![llength $found]} { error "feed: $netlist has no decoupling device (nfet_01v8, gate on vdd, l=2)" }
    set drawn 0
    dict for {row count} [feed::rows $est] { incr drawn $count }
    if {$drawn != $fingers} { error "feed: the estimate has $drawn fingers and $netlist has $fingers" }

    # Build the replacement from the first device's line
    set net [feed::network $est $nsec]
    set proto [lindex $lines [lindex $found 0]]
    set out [list "* Decoupling gate feed from layout/feed.tcl: $fingers fingers in [dict size [dict get $net gates]] rows of up to $nsec sections"]
    dict for {row list} [dict get $net gates] {
        set s 0
        foreach {node n} $list {
            set words [regexp -all -inline {\S+} $proto]
            lset words 0 "Xfeed_${row}_$s"
            lset words 2 $node
            set words [lmap w $words {expr {[regexp -nocase {^m=} $w] ? "M=$n" : $w}}]
            if {[lsearch -regexp -nocase $words {^m=}] < 0} { lappend words "M=$n" }
            lappend out [join $words]
            incr s
        }
    }
    foreach {name a b ohm} [dict get $net resistors] {
        lappend out [format "R%s %s %s %.4f" $name $a $b $ohm]
    }
    set result {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {$i == [lindex $found 0]} {
            lappend result {*}$out
        } elseif {$i ni $found} {
            lappend result [lindex $lines $i]
        }
    }
    return [dict create text [join $result \n] net $net fingers $fingers]
}

proc feed::main {argv} {
    set nsec 10
    if {[llength $argv] == 5 && [lindex $argv 0] eq "-sections"} {
        set nsec [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 3 || ![string is integer -strict $nsec] || $nsec < 1} {
        error "usage: tclsh layout/feed.tcl ?-sections N? NETLIST ESTIMATE OUT"
    }
    lassign $argv netlist estimate outpath
    puts "feed: reading $estimate and $netlist"
    set est [feed::read_estimate $estimate]
    set made [feed::insert $netlist $est $nsec]
    set net [dict get $made net]

    # Report each row's series resistance and the rows in parallel
    set sum 0.0
    dict for {row esr} [feed::row_esr $net] {
        puts [format "feed: row %s %.3f ohm" $row $esr]
        set sum [expr {$sum + 1.0 / $esr}]
    }
    puts [format "feed: %d fingers, %d resistors, rows in parallel %.4f ohm" \
        [dict get $made fingers] [expr {[llength [dict get $net resistors]] / 4}] [expr {1.0 / $sum}]]
    extraction::write $outpath [dict get $made text] feed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {feed::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
