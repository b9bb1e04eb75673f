# Mahos core layout

snap internal
drc off
load mahos_core -silent

# Geometry helpers

proc f {v} { format %.3f $v }

proc rect {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

proc via {layer x y {hw 0} {hh 0}} {
    set min [dict get {v1 0.13 v2 0.14 v3 0.16 v4 0.6} $layer]
    if {$hw < $min} {set hw $min}
    if {$hh < $min} {set hh $min}
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# Stack of vias at one point, from metal n to metal m, each on its own pads
proc stack {x y from to} {
    set pads {1 {0.25 0.13} 2 {0.25 0.16} 3 {0.25 0.25} 4 {0.25 0.25} 5 {0.8 0.8}}
    for {set n $from} {$n <= $to} {incr n} {
        lassign [dict get $pads $n] hw hh
        if {$n == 4 && $to == 5} {set hw 0.8; set hh 0.8}
        rect [lindex {- m1 m2 m3 m4 m5} $n] [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
        if {$n < $to} { via v$n $x $y }
    }
}

# Via array over one rectangle, from metal n to metal m; the wide straps
# carry supply current, so they get every cut that fits
proc viaarray {x1 y1 x2 y2 from to} {
    for {set n $from} {$n <= $to} {incr n} {
        rect [lindex {- m1 m2 m3 m4 m5} $n] $x1 $y1 $x2 $y2
        if {$n < $to} {
            set e [expr {$n == 4 ? 0.2 : 0.1}]
            rect v$n [expr {$x1 + $e}] [expr {$y1 + $e}] [expr {$x2 - $e}] [expr {$y2 - $e}]
        }
    }
}

proc hwire {layer x1 x2 y hw} { rect $layer [expr {min($x1,$x2)}] [expr {$y - $hw}] [expr {max($x1,$x2)}] [expr {$y + $hw}] }
proc vwire {layer x y1 y2 hw} { rect $layer [expr {$x - $hw}] [expr {min($y1,$y2)}] [expr {$x + $hw}] [expr {max($y1,$y2)}] }

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [f $x]um [f $y]um
}

# Kit MOS device centred at x y, with gate bars on its top and bottom pads.
# Returns stripe and finger positions, pad heights and the guard ring.
proc mos {type x y w l nf args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf $nf viagt 70 viagb 70 viagl 0 viagr 0 {*}$args]
    place $cell $x $y
    set eff [expr {$nf > 1 && $l < 0.185 ? 0.185 : $l}]
    set he [expr {ceil($eff / 2.0 / 0.005 - 1e-6) * 0.005}]
    set pitch [expr {2 * $he + 0.29}]
    set gtp [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} { lappend stripes [expr {$x + ($k - $nf / 2.0) * $pitch}] }
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} { lappend fingers [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}] }
    set ytop [expr {$y + $w / 2.0 + $gtp}]
    set ybot [expr {$y - $w / 2.0 - $gtp}]
    set gx [expr {($nf * $pitch + 1.14) / 2.0}]
    set gy [expr {($w + 2 * $gtp + 1.02) / 2.0}]
    set bx1 [expr {[lindex $fingers 0] - max($l / 2.0, 0.2)}]
    set bx2 [expr {[lindex $fingers end] + max($l / 2.0, 0.2)}]
    foreach yb [list $ytop $ybot] { hwire m1 $bx1 $bx2 $yb 0.115 }
    return [dict create x $x y $y w $w l $l nf $nf pitch $pitch stripes $stripes \
        fingers $fingers ytop $ytop ybot $ybot bx1 $bx1 bx2 $bx2 \
        ring [list [expr {$x - $gx}] [expr {$y - $gy}] [expr {$x + $gx}] [expr {$y + $gy}]]]
}

# Metal 2 strap over the stripes listed, with a via 1 on each
proc strap {dev ks y1 y2} {
    set s [dict get $dev stripes]
    set xs {}
    foreach k $ks { lappend xs [lindex $s $k] }
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
    rect m2 [expr {$xa - 0.1}] $y1 [expr {$xb + 0.1}] $y2
    foreach x $xs {
        rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
        rect v1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    return [list $xa $xb]
}

# Gate bars of an alternating-contact device joined on one side, with a
# stack up to metal 3 at the top bar
proc gatejoin {d side} {
    lassign [dict get $d ring] rx1 ry1 rx2 ry2
    set yt [dict get $d ytop]
    set yb [dict get $d ybot]
    if {$side eq "left"} {
        set xg [expr {$rx1 - 0.75}]
        set xe [dict get $d bx1]
    } else {
        set xg [expr {$rx2 + 0.75}]
        set xe [dict get $d bx2]
    }
    foreach y [list $yt $yb] { hwire m1 $xg $xe $y 0.115 }
    vwire m1 $xg $yb $yt 0.25
    stack $xg $yt 1 3
    return [list $xg $yt]
}

proc evens {n} { set r {}; for {set k 0} {$k <= $n} {incr k 2} {lappend r $k}; return $r }
proc odds {n} { set r {}; for {set k 1} {$k <= $n} {incr k 2} {lappend r $k}; return $r }

# Kit MIM unit centred at x y, mirrored with orient h; returns its plates
proc mim {x y w l {orient ""}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    box 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [f $x]um [f $y]um
    set s [expr {$orient eq "h" ? -1 : 1}]
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    set tx [lsort -real [list [expr {$x - $s * ($hw + 0.53)}] [expr {$x + $s * ($hw - 0.93)}]]]
    set sx [lsort -real [list [expr {$x + $s * ($hw + 0.43)}] [expr {$x + $s * ($hw + 0.91)}]]]
    return [dict create x $x y $y \
        m3 [list [expr {$x - $hw - 0.93}] [expr {$y - $hl - 0.2}] [expr {$x + $hw + 0.93}] [expr {$y + $hl + 0.2}]] \
        top [list [lindex $tx 0] [expr {$y - $hl + 0.2}] [lindex $tx 1] [expr {$y + $hl - 0.2}]] \
        strip [list [lindex $sx 0] [expr {$y - $hl - 0.14}] [lindex $sx 1] [expr {$y + $hl + 0.14}]]]
}


set X0 145.0
set YM 57.0

# sa-sb MIM units: side and pitch of their two rows
set wab 23.16
set pab 28.6

puts "mahos_core: oscillator device and tank"

# Split oscillator device: 24 two-finger units, every third on sb
set m [mos nfet $X0 $YM 5 0.15 48]
set s [dict get $m stripes]
set ksa {}
set ksb {}
foreach k [odds 48] {
    if {(($k - 1) / 2) % 3 == 1} {lappend ksb $k} else {lappend ksa $k}
}

# Drain, sa and sb straps
strap $m [evens 48] [expr {$YM + 1.15}] [expr {$YM + 2.4}]
strap $m $ksa [expr {$YM - 0.6}] [expr {$YM + 0.85}]
strap $m $ksb [expr {$YM - 2.4}] [expr {$YM - 0.9}]
rect m2 [expr {$X0 + 11}] [expr {$YM + 1.15}] [expr {$X0 + 31.6}] [expr {$YM + 2.4}]
rect m2 [expr {$X0 - 17.5}] [expr {$YM - 0.6}] [expr {$X0 - 11}] [expr {$YM + 0.85}]
rect m2 [expr {$X0 + 10}] [expr {$YM - 2.4}] [expr {$X0 + 17.5}] [expr {$YM - 0.9}]

# Gate bars joined outside the ring on the left
set ytop [dict get $m ytop]
set ybot [dict get $m ybot]
set xg [expr {[lindex [dict get $m ring] 0] - 0.75}]
foreach yb [list $ytop $ybot] { hwire m1 $xg [dict get $m bx1] $yb 0.115 }
vwire m1 $xg $ybot $ytop 0.25
stack $xg $ytop 1 4

# sb up into the sa-sb MIMs, sa up to metal 4 above the device. The sb
# risers end 1.3 um inside the bottom plates of the lower row.
foreach k $ksb {
    set x [lindex $s $k]
    via v2 $x [expr {$YM - 1.65}] 0.14 0.6
    vwire m3 $x [expr {$YM - 2.4}] [expr {77 - $wab / 2 - 0.2 + 1.3}] 0.2
}
foreach k $ksa {
    set x [lindex $s $k]
    if {$k % 12 != 1 && $k % 12 != 11} continue
    via v2 $x [expr {$YM + 0.125}] 0.14 0.6
    vwire m3 $x [expr {$YM - 0.6}] [expr {$YM + 5.0}] 0.2
    via v3 $x [expr {$YM + 4.7}]
}
rect m4 [expr {$X0 - 11.5}] [expr {$YM + 4.2}] [expr {$X0 + 11.5}] [expr {$YM + 5.5}]

# Isolated p-well: the n-well ring's inner edge keeps the p-tap spacing
# (0.13 um, difftap.11) from the device ring's tap, so the p-well is no
# wider than the ring, and the deep n-well reaches 1.03 um past that edge
lassign [dict get $m ring] ringx1 ringy1 ringx2 ringy2
set hole [list [expr {$ringx1 - 0.215}] [expr {$ringy1 - 0.215}] [expr {$ringx2 + 0.215}] [expr {$ringy2 + 0.215}]]
set deep {}
foreach v $hole grow {-1.03 -1.03 1.03 1.03} { lappend deep [expr {$v + $grow}] }
lassign $deep deepx1 deepy1 deepx2 deepy2
box values [f $deepx1]um [f $deepy1]um [f $deepx2]um [f $deepy2]um
sky130::deep_nwell_draw

# Cover the n-well ring's taps with metal 1, which the drain strap and c2's
# plate feed from vdd at the right-hand corner
set tapx1 [expr {$deepx1 - 0.03}]
set tapy1 [expr {$deepy1 - 0.03}]
set tapx2 [expr {$deepx2 + 0.03}]
set tapy2 [expr {$deepy2 + 0.03}]
foreach x [list $tapx1 $tapx2] {
    rect mcon [expr {$x - 0.085}] [expr {$tapy1 + 0.3}] [expr {$x + 0.085}] [expr {$tapy2 - 0.3}]
    vwire m1 $x [expr {$tapy1 - 0.115}] [expr {$tapy2 + 0.115}] 0.115
}
foreach y [list $tapy1 $tapy2] {
    rect mcon [expr {$tapx1 + 0.3}] [expr {$y - 0.085}] [expr {$tapx2 - 0.3}] [expr {$y + 0.085}]
    hwire m1 [expr {$tapx1 - 0.115}] [expr {$tapx2 + 0.115}] $y 0.115
}
rect m1 [expr {$tapx2 - 0.13}] [expr {$YM + 1.17}] [expr {$tapx2 + 0.13}] [expr {$YM + 2.38}]
rect v1 [expr {$tapx2 - 0.13}] [expr {$YM + 1.2}] [expr {$tapx2 + 0.13}] [expr {$YM + 2.35}]
stack [expr {$tapx2 - 0.8}] $tapy2 1 3

# Join the device ring to sa on all four sides: contacts and metal 1 on its
# left and right sides between the gate bars, onto the sa strap; stacks
# from its top and bottom metal 1 to the sa risers and to a metal 2 strap
# that runs to leg A's source riser
foreach x [list $ringx1 $ringx2] {
    rect mcon [expr {$x - 0.085}] [expr {$YM - 2.44}] [expr {$x + 0.085}] [expr {$YM + 2.44}]
    vwire m1 $x [expr {$YM - 2.5}] [expr {$YM + 2.5}] 0.13
    rect v1 [expr {$x - 0.13}] [expr {$YM - 0.55}] [expr {$x + 0.13}] [expr {$YM + 0.8}]
}
rect m2 [expr {$X0 + 11}] [expr {$YM - 0.6}] [expr {$ringx2 + 0.23}] [expr {$YM + 0.85}]
foreach k $ksa {
    set x [lindex $s $k]
    if {$k % 12 != 1 && $k % 12 != 11 || abs($x - $X0) > 8.0} continue
    stack $x $ringy2 1 3
    stack $x $ringy1 1 2
}
rect m2 [expr {$X0 - 17.05}] [expr {$ringy1 - 0.8}] [expr {$X0 + 6.6}] [expr {$ringy1 + 0.265}]
via v2 [expr {$X0 - 16.8}] [expr {$ringy1 - 0.27}] 0.14 0.4

# Well geometry and series resistance for the junction estimate. The
# junction current is taken as spread evenly over the well and collected on
# both long sides, R = Rs a / (12 b) with a and b the short and long sides:
# between the ring's inner tap edges for the p-well, and the deep n-well as
# drawn. The ends, the pinch under the n+ fingers and the n-well ring's own
# path to its taps are left out.
lassign $hole holex1 holey1 holex2 holey2
set pwellArea [expr {($holex2 - $holex1) * ($holey2 - $holey1)}]
set pwellPerimeter [expr {2 * ($holex2 - $holex1 + $holey2 - $holey1)}]
set dnwellArea [expr {($deepx2 - $deepx1) * ($deepy2 - $deepy1)}]
set dnwellPerimeter [expr {2 * ($deepx2 - $deepx1 + $deepy2 - $deepy1)}]
set pwellOhm [expr {3816.0 * ($ringy2 - $ringy1 - 0.17) / (12 * ($ringx2 - $ringx1 - 0.17))}]
set dnwellOhm [expr {2200.0 * ($deepy2 - $deepy1) / (12 * ($deepx2 - $deepx1))}]
set wellText "# Isolated p-well of mahos_core, written by layout/mahos_core.tcl\n"
append wellText "# p-well 3816 ohm/sq and deep n-well 2200 ohm/sq at typical, R = Rs a / (12 b)\n"
append wellText [format "pwell_area_um2 %.2f\npwell_perimeter_um %.2f\n" $pwellArea $pwellPerimeter]
append wellText [format "pwell_ohm %.1f\ndnwell_ohm %.1f\n" $pwellOhm $dnwellOhm]
append wellText [format "dnwell_area_um2 %.2f\ndnwell_perimeter_um %.2f\n" $dnwellArea $dnwellPerimeter]

# Tank MIMs: c2 right of the sa-sb array, and c1's two units left of it,
# one above and one below the coil trunk. The lower c1 unit keeps its top
# plate 1 um under the trunk whatever its size.
set cab {}
foreach {col y} {-0.5 77 0.5 77 -1.5 106.8 -0.5 106.8 0.5 106.8 1.5 106.8} {
    lappend cab [mim [expr {$X0 + $col * $pab}] $y $wab $wab]
}
set xc1 [expr {$X0 - 41.5}]
set wc1 23.93
set c1 [list [mim $xc1 77 $wc1 $wc1] [mim $xc1 [expr {58.43 - $wc1 / 2}] $wc1 $wc1]]

# Raise c2 0.6 um above the lower row, because at y 77 its plates come too
# close to the metal 3 drain strap below for Magic's spacing rules. Its
# lower left corner stays where a 27.75 um unit put it, since the strap from
# the drains meets the plate there and a notch between them breaks met3.3c.
set wc2 25.39
set c2 [mim [expr {$X0 + 44.4 - (27.75 - $wc2) / 2}] [expr {77.6 - (27.75 - $wc2) / 2}] $wc2 $wc2]

# Join the sb bottom plates, each joiner overlapping the plates' metal 3 by
# 0.125 um at the sides and 0.5 um at the upper row
set joint [expr {$pab / 2 - $wab / 2 - 0.93 + 0.125}]
set upper [expr {106.8 - $wab / 2 - 0.2}]
rect m3 [expr {$X0 - $joint}] [expr {77 - $wab / 2 - 0.2}] [expr {$X0 + $joint}] 88.4
foreach col {-1 0 1} { rect m3 [expr {$X0 + $col * $pab - $joint}] [expr {$upper - 0.02}] [expr {$X0 + $col * $pab + $joint}] 117 }
foreach col {-0.5 0.5} { rect m3 [expr {$X0 + $col * $pab - 11}] 88.4 [expr {$X0 + $col * $pab + 11}] [expr {$upper + 0.495}] }

# sa bus between the rows, fed from the device and every top plate
rect m4 [expr {$X0 - 41}] 91.8 [expr {$X0 + 55}] 93.6
foreach col {-0.5 0.5} { rect m4 [expr {$X0 + $col * $pab - 3}] 87.8 [expr {$X0 + $col * $pab + 3}] 92.0 }
foreach dx {-10 10} { rect m4 [expr {$X0 + $dx - 2}] 62.0 [expr {$X0 + $dx + 2}] 66.2 }
foreach col {-1.5 -0.5 0.5 1.5} { rect m4 [expr {$X0 + $col * $pab - 3}] 93.1 [expr {$X0 + $col * $pab + 3}] [expr {$upper + 1.295}] }
rect m4 [expr {$X0 + 40}] [expr {[lindex [dict get $c2 top] 3] - 0.5}] [expr {$X0 + 46}] 92.0

# Join c1's bottom plates to sa, the upper unit at the bus and the lower
# one at leg A's source riser
lassign [dict get [lindex $c1 0] strip] x1 y1 x2 y2
rect m4 $x1 [expr {$y2 - 0.4}] $x2 92.0
lassign [dict get [lindex $c1 1] m3] x1 y1 x2 y2
rect m3 [expr {$x2 - 0.5}] 49.0 [expr {$X0 - 16.55}] 53.0

# Coil trunk from the gate to both c1 units and cc
set ytr $ytop
rect m4 72.5 [expr {$ytr - 0.5}] [expr {$xg + 0.25}] [expr {$ytr + 0.5}]
lassign [dict get [lindex $c1 0] top] x1 y1 x2 y2
lassign [dict get [lindex $c1 1] top] x3 y3 x4 y4
rect m4 [expr {$xc1 - 3}] [expr {$y4 - 0.5}] [expr {$xc1 + 3}] [expr {$y1 + 0.5}]

# Output series arm and tap
set cc [mim 73 70.75 20.0 13.47]
set ctap [mim 74 92 14 14]
rect m4 74 $ytr 78 65.8
lassign [dict get $ctap strip] x1 y1 x2 y2
rect m4 $x1 86 [expr {$xc1 - 9}] 87

# rfout from the series arm to the switched shunt
rect m3 64 62.0 70 65.2
stack 67 62.8 3 4
rect m4 11.5 62.2 67.3 63.4

# Switched shunt, four units
set wl 27.6
set cl {}
foreach {x y} {14.95 78 44.41 78 14.95 107.8 44.41 107.8} { lappend cl [mim $x $y $wl $wl] }
foreach x {14.95 44.41} {
    rect m4 [expr {$x - 3}] 62.8 [expr {$x + 3}] 65.4
    rect m4 [expr {$x - 3}] 90.8 [expr {$x + 3}] 94.6
    rect m3 [expr {$x - 10}] 91.2 [expr {$x + 10}] 94.4
}
foreach unit [list [lindex $cl 0] [lindex $cl 2]] {
    lassign [dict get $unit m3] x1 y1 x2 y2
    rect m3 29.3 $y1 30.4 $y2
}

# c2 bottom plate to the drains, with metal 3 doubling the drain strap
rect v2 [expr {$X0 + 12.1}] [expr {$YM + 1.25}] [expr {$X0 + 31.4}] [expr {$YM + 2.3}]
rect m3 [expr {$X0 + 12.0}] [expr {$YM + 1.15}] [expr {$X0 + 31.5}] [expr {$YM + 5.8}]
rect m3 [expr {$X0 + 28.5}] [expr {$YM + 1.15}] [expr {$X0 + 31.5}] 65.0

puts "mahos_core: tail mirror and leg switches"

# Tail mirror: five rows, mirror-symmetric about the centre line, with the
# reference, sinks and dummies in the middle row only
set pm 1.29
set wm 2.5
set nfa 35
set nfb 35
proc gx {nf} { expr {$nf * 1.29 + 1.14} }
set rows {}
for {set r 0} {$r < 5} {incr r} { lappend rows [expr {4 + 4.07 * $r}] }
set ymid [lindex $rows 2]
set xr [expr {2 * [gx 1] + [gx 1] / 2.0}]
set xa [expr {2 * [gx 1] + [gx 1] + [gx $nfa] / 2.0}]
set xb [expr {2 * [gx 1] + [gx 1] + [gx $nfa] + [gx $nfb] / 2.0}]
set xd [expr {2 * [gx 1] + [gx 1] + [gx $nfa] + [gx $nfb] + [gx 2] / 2.0}]
set sections {}
foreach side {-1 1} {
    lappend sections [list drain_b $nfb [expr {$X0 + $side * $xb}] all]
    lappend sections [list drain_a $nfa [expr {$X0 + $side * $xa}] all]
    lappend sections [list iref 1 [expr {$X0 + $side * $xr}] all]
    lappend sections [list sink_det 1 [expr {$X0 + $side * 1.5 * [gx 1]}] mid]
    lappend sections [list sink_ref 1 [expr {$X0 + $side * 0.5 * [gx 1]}] mid]
    lappend sections [list dummy 2 [expr {$X0 + $side * $xd}] mid]
}

# Place every section, with drain and source straps
foreach y $rows {
    foreach sec $sections {
        lassign $sec net nf x where
        if {$where eq "mid" && $y != $ymid} continue
        set d [mos nfet $x $y $wm 1 $nf]
        if {$net eq "dummy"} {
            strap $d {0 1 2} [expr {$y - 1.15}] [expr {$y + 1.15}]
            set ds [dict get $d stripes]
            foreach k {0 2} { vwire m1 [lindex $ds $k] [expr {$y + 1.0}] [dict get $d ytop] 0.115 }
            hwire m1 [expr {[lindex $ds 0] - 0.115}] [expr {[lindex $ds 2] + 0.115}] [dict get $d ytop] 0.115

            # Tie the dummy to leg B's nearest source stripe on metal 2. It
            # gets no collector, because cdet's plates sit over the left end
            # and the vdd strap runs down past the right end.
            set s [expr {$x < $X0 ? -1 : 1}]
            set xsrc [expr {$X0 + $s * ($xb + ($s < 0 ? $nfb / 2.0 : $nfb / 2.0 - 1) * $pm)}]
            hwire m2 [expr {$x - $s * $pm}] $xsrc [expr {$y - 0.65}] 0.5
            continue
        }
        set dk [expr {$nf == 1 ? [evens 1] : [odds $nf]}]
        set sk [expr {$nf == 1 ? [odds 1] : [evens $nf]}]
        strap $d $dk [expr {$y + 0.15}] [expr {$y + 1.15}]
        strap $d $sk [expr {$y - 1.15}] [expr {$y - 0.15}]
    }
    set xl [expr {$X0 - $xb - ([gx $nfb] - 1.14) / 2.0 + 0.645 - 0.5}]
    hwire m1 $xl [expr {2 * $X0 - $xl}] [expr {$y + 1.25 + 0.275}] 0.115
}

# Vertical collectors on metal 3 up to the buses on metal 4
set bus {vss {23.5 25.0} drain_a {25.6 26.8} drain_b {27.4 28.6} iref {29.2 30.0} sink_det {30.6 31.4} sink_ref {32.0 32.8}}
proc busy {net} { lassign [dict get $::bus $net] a b; expr {($a + $b) / 2.0} }
proc collector {net x rowlist band} {
    set y0 [expr {[lindex $rowlist 0] - 1.2}]
    vwire m3 $x $y0 [expr {[busy $net] + 0.3}] 0.25
    foreach y $rowlist {
        if {$band eq "drain"} {
            via v2 $x [expr {$y + 0.65}] 0.14 0.4
        } else {
            via v2 $x [expr {$y - 0.65}] 0.14 0.4
        }
    }
    via v3 $x [busy $net]
}
set busx {}
foreach sec $sections {
    lassign $sec net nf x where
    set rl [expr {$where eq "mid" ? [list $ymid] : $rows}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $pm}]
        if {$net eq "dummy"} continue

        # Leave leg B's outer stripes without collectors where cdet's plates
        # and the det and ref drops to the channel sit over the left end, and
        # where the vdd strap runs down past the right end
        if {$net eq "drain_b" && ($xs < 54.5 || $xs > 236.0)} continue
        if {$nf > 1 && $k % 4 < 2} { lappend busx $xs }

        if {$nf > 1 && $k % 4 == 1} { collector $net $xs $rl drain }
        if {$nf > 1 && $k % 4 == 0} { collector vss $xs $rl source }
        if {$nf == 1 && $k == 0} { collector $net $xs $rl drain }
        if {$nf == 1 && $k == 1} { collector vss $xs $rl source }
        if {$net eq "iref" && $k == 0} {
            foreach y $rows { stack $xs [expr {$y + 1.545}] 1 3 }
        }
    }
}
# End the buses at the outermost collectors
set xbus1 [expr {[tcl::mathfunc::min {*}$busx] - 0.5}]
set xbus2 [expr {[tcl::mathfunc::max {*}$busx] + 0.45}]
foreach net {vss drain_a drain_b} {
    lassign [dict get $bus $net] a b
    rect m4 $xbus1 $a $xbus2 $b
}
rect m4 $xbus1 22.6 $xbus2 25.0
foreach net {iref sink_det sink_ref} {
    lassign [dict get $bus $net] a b
    rect m4 [expr {$X0 - $xa}] $a [expr {$X0 + $xr + 1}] $b
}

# Leg enable switches between the mirror and the device
set ysw 41.5
set swa [mos nfet [expr {$X0 - 20}] $ysw 5 0.15 8]
strap $swa [evens 8] [expr {$ysw - 2.4}] [expr {$ysw - 0.9}]
strap $swa [odds 8] [expr {$ysw + 0.6}] [expr {$ysw + 2.4}]
rect m2 [expr {$X0 - 18.5}] [expr {$ysw + 0.6}] [expr {$X0 - 16.4}] [expr {$ysw + 2.4}]
set gon_a [gatejoin $swa left]
set swb [mos nfet [expr {$X0 + 20}] $ysw 5 0.15 16]
strap $swb [evens 16] [expr {$ysw - 2.4}] [expr {$ysw - 0.9}]
strap $swb [odds 16] [expr {$ysw + 0.6}] [expr {$ysw + 2.4}]
set gon_b [gatejoin $swb left]

# Leg drains up from the buses, sources up to the device straps
set xda [expr {$X0 - $xa + (25 - $nfa / 2.0) * $pm}]
vwire m3 $xda 26.2 [expr {$ysw - 0.95}] 0.25
via v2 $xda [expr {$ysw - 1.65}] 0.14 0.5
vwire m3 [expr {$X0 + 20}] [expr {[busy drain_b] - 0.3}] [expr {$ysw - 0.95}] 0.25
via v3 [expr {$X0 + 20}] [busy drain_b]
via v2 [expr {$X0 + 20}] [expr {$ysw - 1.65}] 0.14 0.5
set xsa [expr {$X0 - 16.8}]
vwire m3 $xsa [expr {$ysw + 0.7}] [expr {$YM + 0.75}] 0.25
via v2 $xsa [expr {$ysw + 1.5}] 0.14 0.6
via v2 $xsa [expr {$YM + 0.125}] 0.14 0.45
set xsb [expr {$X0 + 17}]
vwire m3 $xsb [expr {$ysw + 0.7}] [expr {$YM - 1.0}] 0.25
via v2 $xsb [expr {$ysw + 1.5}] 0.14 0.6
via v2 $xsb [expr {$YM - 1.65}] 0.14 0.5

puts "mahos_core: shunt switch and range trim"

# Shunt switch under the shunt MIMs, 10 um fingers
set yls 50.0
set sw [mos nfet 30 $yls 10 0.15 60]
strap $sw [odds 60] [expr {$yls + 0.6}] [expr {$yls + 4.6}]
strap $sw [evens 60] [expr {$yls - 4.6}] [expr {$yls - 0.6}]
set glow_on [gatejoin $sw left]
foreach k {7 19 41 53} {
    set x [lindex [dict get $sw stripes] $k]
    via v2 $x [expr {$yls + 2.6}] 0.14 1.8
    vwire m3 $x [expr {$yls + 0.6}] 65.0 0.4
}

# Range trim: MIM on sb, PMOS to vdd and its gate driver
set ct [mim 218 107 19.85 19.85]
rect m4 [lindex [dict get [lindex $cab 5] strip] 0] 101 209 103
set yt 80.0
set trim [mos pfet 218 $yt 5 0.15 60]
strap $trim [odds 60] [expr {$yt + 0.6}] [expr {$yt + 2.4}]
strap $trim [evens 60] [expr {$yt - 2.4}] [expr {$yt - 0.6}]
foreach x {209 218 227} {
    via v2 $x [expr {$yt + 1.5}] 0.14 0.6
    vwire m3 $x [expr {$yt + 0.6}] 98.0 0.4
}
set gtrim [gatejoin $trim right]

set yi 68.0
set tn [mos nfet 224 $yi 2 0.15 2]
set tp [mos pfet 231 $yi 4 0.15 2]
strap $tn {1} [expr {$yi + 0.15}] [expr {$yi + 0.85}]
strap $tn {0 2} [expr {$yi - 0.85}] [expr {$yi - 0.15}]
strap $tp {1} [expr {$yi + 0.15}] [expr {$yi + 1.85}]
strap $tp {0 2} [expr {$yi - 1.85}] [expr {$yi - 0.15}]
rect m2 224.0 [expr {$yi + 0.15}] 231.0 [expr {$yi + 0.85}]
set gtn [gatejoin $tn left]
set gtp [gatejoin $tp left]

# Driver output up to the PMOS gate
via v2 231.0 [expr {$yi + 1.0}] 0.14 0.6
vwire m3 231.0 [expr {$yi + 0.3}] [expr {[lindex $gtrim 1] - 1.2}] 0.25
hwire m3 231.0 [lindex $gtrim 0] [expr {[lindex $gtrim 1] - 1.2}] 0.25
vwire m3 [lindex $gtrim 0] [expr {[lindex $gtrim 1] - 1.2}] [lindex $gtrim 1] 0.25

# Leg B's held gate to the trim driver and the leg B switch, on metal 4
lassign $gtn x1 y1
lassign $gtp x2 y2
hwire m3 $x1 $x2 $y1 0.25
vwire m3 $x2 $y1 $y2 0.25
vwire m3 $x1 46.5 $y1 0.25
stack $x1 46.5 3 4
lassign $gon_b x3 y3
vwire m3 $x3 $y3 46.5 0.25
stack $x3 46.5 3 4
hwire m4 $x3 $x1 46.5 0.3

puts "mahos_core: switch gate drivers and gate capacitors"

# Gate capacitors in a row right of the leg B switch, their diffusion
# strapped into one vss plate on metal 2
set ycap 39.6
set capb [mos nfet 189 $ycap 10 1 24]
set capa [mos nfet 215 $ycap 10 1 12]
foreach cap [list $capb $capa] {
    set n [dict get $cap nf]
    set all {}
    for {set k 0} {$k <= $n} {incr k} { lappend all $k }
    strap $cap $all [expr {$ycap - 4.4}] [expr {$ycap + 4.4}]
}
set gcapb [gatejoin $capb left]
set gcapa [gatejoin $capa left]

# Plates down to the vss bus at stripes of legs A and B that carry no
# collector
foreach x [list [expr {$X0 + $xa + (22 - $nfa / 2.0) * $pm}] [expr {$X0 + $xb + (10 - $nfb / 2.0) * $pm}]] {
    via v2 $x 36.0 0.14 0.3
    vwire m3 $x 23.95 36.45 0.25
    via v3 $x [busy vss]
}

# Inverter drawn as the trim driver: NMOS at x, PMOS 6 um right of it,
# drains joined on metal 2, gates joined on metal 3, the PMOS source and
# well up to the vdd rail. Returns the input, the output and the NMOS
# source, each on metal 3.
set yrail 58.0
proc inverter {x y wn wp nf} {
    set xp [expr {$x + 6}]
    set n [mos nfet $x $y [expr {$wn / double($nf)}] 0.15 $nf]
    set p [mos pfet $xp $y [expr {$wp / double($nf)}] 0.15 $nf]
    set wfn [expr {$wn / double($nf)}]
    set wfp [expr {$wp / double($nf)}]
    set lon [expr {$wfn < 2 ? 0.1 : 0.15}]
    set hin [expr {$wfn < 2 ? $wfn / 2.0 - 0.05 : $wfn / 2.0 - 0.15}]
    set hip [expr {$wfp / 2.0 - 0.15}]
    set src [expr {$nf == 1 ? {0} : {0 2}}]

    # drains and sources
    strap $n {1} [expr {$y + $lon}] [expr {$y + $hin}]
    strap $n $src [expr {$y - $hin}] [expr {$y - $lon}]
    strap $p {1} [expr {$y + 0.15}] [expr {$y + $hip}]
    strap $p $src [expr {$y - $hip}] [expr {$y - 0.15}]
    set dn [lindex [dict get $n stripes] 1]
    set dp [lindex [dict get $p stripes] 1]
    rect m2 $dn [expr {$y + $lon}] $dp [expr {$y + $hin}]

    # gates
    lassign [gatejoin $n left] xgn ygn
    lassign [gatejoin $p left] xgp ygp
    hwire m3 $xgn $xgp $ygn 0.25
    vwire m3 $xgp $ygn $ygp 0.25

    # output on metal 3
    set yo [expr {$y + (0.15 + $hip) / 2.0}]
    set hv [expr {min(0.6, ($hip - 0.15) / 2.0 - 0.06)}]
    via v2 $dp $yo 0.14 $hv
    rect m3 [expr {$dp - 0.25}] [expr {$yo - $hv - 0.07}] [expr {$dp + 0.25}] [expr {$yo + $hv + 0.07}]

    # NMOS source down to a tab below the ring
    set xs [lindex [dict get $n stripes] [lindex $src end]]
    set ys [expr {$y - $wfn / 2.0 - 1.2}]
    rect m2 [expr {$xs - 0.2}] [expr {$ys - 0.3}] [expr {$xs + 0.2}] [expr {$y - $lon}]
    via v2 $xs $ys
    rect m3 [expr {$xs - 0.25}] [expr {$ys - 0.21}] [expr {$xs + 0.25}] [expr {$ys + 0.21}]

    # PMOS source and well up to the vdd rail
    set xv [expr {$xp + 2.5}]
    set ysp [expr {$y - (0.15 + $hip) / 2.0}]
    lassign [dict get $p ring] rx1 ry1 rx2 ry2
    rect m2 [lindex [dict get $p stripes] [lindex $src end]] [expr {$y - $hip}] [expr {$xv + 0.25}] [expr {$y - 0.15}]
    rect m2 [expr {$xv - 0.25}] $ry1 [expr {$xv + 0.25}] [expr {$y - 0.15}]
    hwire m1 $xp $xv $ry1 0.115
    stack $xv $ry1 1 2
    via v2 $xv $ysp 0.14 $hv
    rect m3 [expr {$xv - 0.25}] [expr {$ysp - $hv - 0.07}] [expr {$xv + 0.25}] [expr {$ysp + $hv + 0.07}]
    vwire m3 $xv $ysp $::yrail 0.25
    stack $xv $::yrail 3 4
    return [list [list $xgn $ygn] [list $dp $yo] [list $xs $ys]]
}

# Input and output inverters of each leg, in a row above the capacitors
set ydrv 51.0
set drivers {}
foreach {leg x} {a 174.0 b 199.0} {
    lassign [inverter $x $ydrv 1 2 1] input inner sourcein
    lassign [inverter [expr {$x + 12.5}] $ydrv 4 8 2] gatein output sourceout
    dict set drivers $leg input $input
    dict set drivers $leg output $output

    # inner node under the PMOS rings to the output inverter's gate
    lassign $inner innerX innerY
    lassign $gatein gateX gateY
    set joinY [expr {$ydrv - 3.4}]
    vwire m3 $innerX $innerY $joinY 0.25
    hwire m3 $innerX $gateX $joinY 0.25
    vwire m3 $gateX $joinY $gateY 0.25

    # NMOS sources down to the capacitors' vss plate
    foreach point [list $sourcein $sourceout] {
        lassign $point sourceX sourceY
        vwire m3 $sourceX $sourceY 43.29 0.25
        via v2 $sourceX 43.5
    }
}
hwire m4 181.0 240.4 $yrail 0.5

# Leg B: output and capacitor onto the held-gate wire at 46.5
foreach point [list [dict get $drivers b output] $gcapb] {
    lassign $point pointX pointY
    vwire m3 $pointX $pointY 46.5 0.25
    stack $pointX 46.5 3 4
}

# Leg A: switch gate, output and capacitor joined on metal 4 at 36.5
set yga 36.5
foreach point [list $gon_a [dict get $drivers a output] $gcapa] {
    lassign $point pointX pointY
    vwire m3 $pointX $pointY $yga 0.25
    stack $pointX $yga 3 4
}
hwire m4 [lindex $gon_a 0] [lindex $gcapa 0] $yga 0.3

puts "mahos_core: detector and comparator"

# Detector and comparator: an NMOS row above a channel of metal 4 tracks
# and a PMOS row below it; every terminal drops to its track on metal 3
set tracks {vss hold det ref hold_rst hold_rst_b clk tail drain_p drain_n fall_p fall_n set reset out outb sr_r sr_s vdd}
set pinx {}
proc track {net} { expr {-9.0 - 0.8 * [lsearch -exact $::tracks $net]} }

proc pin {x y net} {
    dict lappend ::pinx $net $x
    set yt [track $net]
    if {$yt < $y} {
        vwire m3 $x [expr {$yt - 0.2}] [expr {$y + 0.4}] 0.2
    } else {
        vwire m3 $x [expr {$y - 0.4}] [expr {$yt + 0.2}] 0.2
    }
    via v3 $x $yt
}

# One small device with its three pins; ring heights are made equal so
# that the rings of a row line up
proc small {type x y w l nf dnet gnet snet ring} {
    set gtp [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set guard [expr {($ring - ($w + 2 * $gtp + 0.33)) / 2.0}]
    set d [mos $type $x $y $w $l $nf set_y_to_guard $guard]
    set s [dict get $d stripes]
    set up [expr {$type eq "pfet"}]
    set x0 [expr {[lindex $s 0] - 0.55}]
    set x1 [expr {[lindex $s end] + 0.55}]
    if {$nf == 1} {
        foreach k {0 1} xp [list $x0 $x1] net [list $dnet $snet] {
            set xs [lindex $s $k]
            rect m1 [expr {$xs - 0.13}] [expr {$y - 0.16}] [expr {$xs + 0.13}] [expr {$y + 0.16}]
            rect v1 [expr {$xs - 0.13}] [expr {$y - 0.13}] [expr {$xs + 0.13}] [expr {$y + 0.13}]
            rect m2 [expr {min($xs - 0.13, $xp - 0.2)}] [expr {$y - 0.16}] [expr {max($xs + 0.13, $xp + 0.2)}] [expr {$y + 0.16}]
            via v2 $xp $y
            pin $xp $y $net
        }
    } else {
        set hb [expr {$w / 2.0 - 0.05}]
        set yd [expr {$up ? $y - 0.1 - ($hb - 0.1) / 2.0 : $y + 0.1 + ($hb - 0.1) / 2.0}]
        set ys [expr {2 * $y - $yd}]
        set hh [expr {($hb - 0.1) / 2.0}]
        strap $d [odds $nf] [expr {$yd - $hh}] [expr {$yd + $hh}]
        strap $d [evens $nf] [expr {$ys - $hh}] [expr {$ys + $hh}]
        rect m2 [expr {$x0 - 0.2}] [expr {$yd - $hh}] [lindex $s 1] [expr {$yd + $hh}]
        rect m2 [lindex $s end] [expr {$ys - $hh}] [expr {$x1 + 0.2}] [expr {$ys + $hh}]
        via v2 $x0 $yd 0.14 [expr {min($hh - 0.05, 0.3)}]
        via v2 $x1 $ys 0.14 [expr {min($hh - 0.05, 0.3)}]
        pin $x0 $yd $dnet
        pin $x1 $ys $snet
    }
    set yg [dict get $d [expr {$up ? "ytop" : "ybot"}]]
    if {$nf > 1 && $l < 0.26} {
        lassign [dict get $d ring] rx1
        set xg [expr {$rx1 - 0.75}]
        foreach yb [list [dict get $d ytop] [dict get $d ybot]] { hwire m1 $xg [dict get $d bx1] $yb 0.115 }
        vwire m1 $xg [dict get $d ybot] [dict get $d ytop] 0.25
    } else {
        set xg [expr {$nf == 2 ? [lindex $s 1] : [lindex [dict get $d fingers] 0]}]
    }
    stack $xg $yg 1 3
    pin $xg $yg $gnet
    return $d
}

set rn 5.6
set rp 3.7
set yn -4.5
set yp [expr {[track vdd] - 0.8 - $rp / 2.0}]
set x 80.0
set nrow {
    nfet 2 0.15 8 vdd vdd ref
    nfet 1 0.15 1 hold hold_rst ref
    nfet 0.42 0.15 1 hold_rst_b hold_rst vss
    nfet 1 0.5 1 tail clk vss
    nfet 4 1 2 drain_p det tail
    nfet 4 1 2 drain_n ref tail
    nfet 2 0.5 1 fall_p fall_n drain_p
    nfet 2 0.5 1 fall_n fall_p drain_n
    nfet 0.42 0.15 1 set fall_p vss
    nfet 0.42 0.15 1 reset fall_n vss
    nfet 0.42 0.15 1 out reset vss
    nfet 0.42 0.15 1 out outb vss
    nfet 0.42 0.15 1 outb set vss
    nfet 0.42 0.15 1 outb out vss
}
set prow {
    pfet 2 0.15 1 hold hold_rst_b ref
    pfet 0.84 0.15 1 hold_rst_b hold_rst vdd
    pfet 2 0.5 1 fall_p fall_n vdd
    pfet 2 0.5 1 fall_n fall_p vdd
    pfet 0.5 0.15 1 fall_p clk vdd
    pfet 0.5 0.15 1 fall_n clk vdd
    pfet 0.5 0.15 1 drain_p clk vdd
    pfet 0.5 0.15 1 drain_n clk vdd
    pfet 0.84 0.15 1 set fall_p vdd
    pfet 0.84 0.15 1 reset fall_n vdd
    pfet 0.84 0.15 1 sr_r reset vdd
    pfet 0.84 0.15 1 out outb sr_r
    pfet 0.84 0.15 1 sr_s set vdd
    pfet 0.84 0.15 1 outb out sr_s
}
foreach {row yr ring x} [list $nrow $yn $rn 80.0 $prow $yp $rp 185.0] {
    set first {}
    foreach {type w l nf dn gn sn} $row {
        set eff [expr {$nf > 1 && $l < 0.185 ? 0.185 : $l}]
        set pitch [expr {2 * ceil($eff / 2.0 / 0.005 - 1e-6) * 0.005 + 0.29}]
        set half [expr {($nf * $pitch + 1.14) / 2.0 + ($nf > 1 && $l < 0.26 ? 1.1 : 0.3)}]
        set x [expr {$x + $half}]
        set d [small $type $x $yr $w $l $nf $dn $gn $sn $ring]
        if {$first eq ""} {set first [lindex [dict get $d ring] 0]}
        set x [expr {$x + $half + 0.6}]
    }
    set last [lindex [dict get $d ring] 2]
    set rowend($type) $last
    set yring [expr {$type eq "pfet" ? $yr + $ring / 2.0 : $yr - $ring / 2.0}]
    hwire m1 $first $last $yring 0.115
    set bulk [expr {$type eq "pfet" ? "vdd" : "vss"}]
    if {$type eq "pfet"} {
        rect nwell [expr {$first - 0.5}] [expr {$yr - $ring / 2.0 - 0.5}] [expr {$last + 0.5}] [expr {$yr + $ring / 2.0 + 0.5}]
    }
    stack [expr {$last + 1.0}] $yring 1 3
    hwire m1 $last [expr {$last + 1.0}] $yring 0.115
    pin [expr {$last + 1.0}] $yring $bulk
}

# Poly resistor turned on its side, with no ring: the substrate under it is
# vss. The threshold resistor ends the NMOS row.
proc resistor {x y w l kind} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$kind w $w l $l wmax $w guard 0]
    box 0 0 0 0
    getcell $cell 90 child 0 0 parent [f $x]um [f $y]um
    set e [expr {$l / 2.0 + 1.0}]
    return [list [expr {$x - $e}] [expr {$x + $e}]]
}
set xr2 [expr {$rowend(nfet) + 2.0 + 5.3}]
foreach xt [resistor $xr2 $yn 1 6.5 0p69] net {hold det} {
    stack $xt $yn 1 3
    pin $xt $yn $net
}

# Hold, detector and replica MIMs beside the mirror
set chold [mim 13 32 22 22 h]
set cdet [mim 39 32 22 22 h]
set cref [mim 13 8 22 22]
rect m3 1.07 19.2 24.93 20.8
lassign [dict get $chold top] x1 y1 x2 y2
rect m4 $x2 21.5 26.6 22.5
via v3 26.4 22.0
pin 26.4 22.0 hold
lassign [dict get $cref top] x1 y1 x2 y2
rect m4 8 -5.3 12 $y1
via v3 10 -5.0
pin 10 -5.0 ref
foreach xv {4 18} {
    rect m3 [expr {$xv - 1}] -4.0 [expr {$xv + 1}] -3.0
    pin $xv -3.6 vss
}
lassign [dict get $cdet m3] x1 y1 x2 y2
rect m3 40 [expr {$y1 - 1.0}] 44 [expr {$y1 + 0.1}]
pin 42 [expr {$y1 - 0.6}] vss

# Detector and replica levels from the mirror sinks
lassign [dict get $bus sink_det] a b
rect m4 49.0 $a [expr {$X0 - $xa}] $b
via v3 52.3 [busy sink_det]
pin 52.3 [busy sink_det] det
lassign [dict get $bus sink_ref] a b
rect m4 53.0 $a [expr {$X0 - $xa}] $b
via v3 53.3 [busy sink_ref]
pin 53.3 [busy sink_ref] ref

# Follower and tap bias beside the tap MIM, which keeps the tap node short;
# vdd comes from the decoupling plane just above
set ytf 103.0
lassign [resistor 74.0 $ytf 0.35 19 0p35] xrl xrr
stack $xrl $ytf 1 4
stack $xrr $ytf 1 4
rect m4 [expr {$xrr - 0.5}] $ytf [expr {$xrr + 0.5}] 126.6
set yf 110.0
set fol [mos nfet 74.0 $yf 2 0.15 8]
strap $fol [odds 8] [expr {$yf + 0.1}] [expr {$yf + 0.9}]
strap $fol [evens 8] [expr {$yf - 0.9}] [expr {$yf - 0.1}]
lassign [gatejoin $fol left] xgf ygf
stack $xgf $ygf 3 4
lassign [dict get $ctap top] x1 y1 x2 y2
rect m4 [expr {$xgf - 0.25}] [expr {$y2 - 0.5}] [expr {$xgf + 0.75}] $ygf
rect m4 [expr {$xrl - 0.4}] [expr {$ytf - 0.4}] [expr {$xgf + 0.25}] [expr {$ytf + 0.4}]
rect m2 [lindex [dict get $fol stripes] 1] [expr {$yf + 0.1}] 78.8 [expr {$yf + 0.9}]
stack 78.5 [expr {$yf + 0.5}] 2 4
rect m4 78.0 [expr {$yf + 0.5}] 79.0 126.6

# Hold down to the channel on metal 5, over the mirror. The vias 4 sit clear
# of the MIMs, because Magic cannot hold one over a MIM's own via.
rect m2 [lindex [dict get $fol stripes] 0] [expr {$yf - 0.9}] 80.8 [expr {$yf - 0.1}]
via v2 80.5 [expr {$yf - 0.5}]
vwire m3 80.5 [expr {$yf - 0.8}] 114.5 0.25
hwire m3 60.3 80.5 114.5 0.25
stack 60.3 114.5 3 5
vwire m5 60.3 -4.5 114.5 0.8
stack 60.3 -4.5 3 5
pin 60.3 -4.5 hold

# Channel tracks, each only as long as its pins need; the ports run out to
# the left edge and the supplies to their straps
foreach net $tracks {
    if {![dict exists $pinx $net]} continue
    set xs [dict get $pinx $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    if {$net in {hold_rst clk out}} {set x1 5.6}
    if {$net eq "vss"} {set x1 2.0}
    if {$net eq "vdd"} {set x2 240.4}
    hwire m4 $x1 $x2 [track $net] 0.2
}

puts "mahos_core: supply straps and decoupling"

# vdd: c2's bottom plate up to the decoupling, and a strap on the right
# edge for the trim, the detector and the comparator
set c2m3 [dict get $c2 m3]
rect m3 202.0 [lindex $c2m3 3] 205.9 125.6
rect m3 [expr {min(202.0, [lindex $c2m3 2] - 1.0)}] [expr {[lindex $c2m3 3] - 1.0}] 205.9 [lindex $c2m3 3]
rect v3 202.3 124.1 205.6 125.4
rect m4 201.8 123.9 206.1 126.5
rect m4 236.4 [expr {[track vdd] - 0.2}] 240.4 127.0
lassign [dict get $trim ring] rx1 ry1 rx2 ry2
set rx2 [dict get $trim x]
rect m2 [lindex [dict get $trim stripes] end] [expr {$yt - 2.4}] 237.5 [expr {$yt - 0.6}]
stack 237.0 [expr {$yt - 1.5}] 2 4
hwire m1 $rx2 237.3 $ry1 0.115
stack 237.0 $ry1 1 4
lassign [dict get $tp ring] rx1 ry1 rx2 ry2
set rx2 [dict get $tp x]
rect m2 [lindex [dict get $tp stripes] 1] [expr {$yi - 1.85}] 237.5 [expr {$yi - 0.15}]
stack 237.0 [expr {$yi - 1.0}] 2 4
hwire m1 $rx2 237.3 $ry1 0.115
stack 237.0 $ry1 1 4

# vss of the trim driver down to the vss bus
set xv [expr {$X0 + $xb + (19 - $nfb / 2.0) * $pm}]
via v2 $xv [expr {$yi - 0.5}] 0.14 0.2
vwire m3 $xv 23.8 [expr {$yi - 0.1}] 0.25
via v3 $xv [busy vss]

# Shunt switch ring and source to the left vss strap, with metal 3 doubling
# the source strap
set sring [dict get $sw ring]
rect m2 4.0 [expr {$yls - 4.6}] [lindex [dict get $sw stripes] 0] [expr {$yls - 0.6}]
rect v2 8.0 [expr {$yls - 4.5}] [expr {[lindex [dict get $sw stripes] end] + 0.1}] [expr {$yls - 0.7}]
rect m3 7.8 [expr {$yls - 4.6}] [expr {[lindex [dict get $sw stripes] end] + 0.2}] [expr {$yls - 0.6}]
viaarray 1.0 [expr {$yls - 4.5}] 7.8 [expr {$yls - 0.7}] 2 5
foreach x {22 30 38} {
    stack $x [lindex $sring 1] 1 2
    rect m2 [expr {$x - 0.25}] [lindex $sring 1] [expr {$x + 0.25}] [expr {$yls - 4.0}]
}

# vss straps on metal 5: left edge, over the mirror, right edge
rect m5 0.5 -12.0 8.5 223.0
rect m5 80.0 16.0 249.0 26.0
rect m5 241.0 16.0 249.0 223.0
stack 4.5 [track vss] 4 5
rect m4 2.0 [expr {[track vss] - 0.8}] 5.0 [expr {[track vss] + 0.3}]
for {set x 84.0} {$x < 232} {set x [expr {$x + 6.0}]} { stack $x 23.8 4 5 }

# Decoupling: sixteen MIM units over eight rows of MOS capacitors. The
# columns sit on a 34.1 um pitch, because a vdd island in a gap must keep
# 1.34 um from both MIMs (capm.11) and 0.4 um from the bottom plate's metal 3.
# The array's centre keeps the bottom-plate strips clear of c2's vdd riser.
set dpitch 34.1
set dcentre 134.0
set dmim {}
foreach yr {142.0 174.5 207.0} n {6 5 5} {
    for {set c 0} {$c < $n} {incr c} {
        lappend dmim [list [expr {$dcentre + ($c - ($n - 1) / 2.0) * $dpitch}] $yr]
    }
}

# Feed columns of each MIM row: one in every gap, where the vdd plane
# resumes past the bottom-plate strip, and one left of the first unit
set feedx {}
foreach yr {142.0 174.5 207.0} {
    set xs {}
    foreach u $dmim {
        lassign $u cx cy
        if {$cy != $yr} continue
        if {$xs eq ""} { lappend xs [expr {$cx - 17.45}] }
        lappend xs [expr {$cx + 16.68}]
    }
    dict set feedx $yr [lrange $xs 0 end-1]
}

# Keep the rings' vss stacks out of the feed islands' holes
proc nearfeed {x} {
    dict for {yr xs} $::feedx {
        foreach xf $xs { if {abs($x - $xf) < 1.8} { return 1 } }
    }
    return 0
}

# Positions along a row that are clear of every MIM plate above it, since
# no via 2 may sit under a MIM
proc clear {x y1 y2} {
    foreach u $::dmim {
        lassign $u cx cy
        if {$y2 > $cy - 15.3 && $y1 < $cy + 15.3 && $x > $cx - 16.2 && $x < $cx + 14.7} { return 0 }
    }
    return 1
}

set ydec {}
for {set r 0} {$r < 8} {incr r} { lappend ydec [expr {127.0 + 11.57 * ($r + 0.5)}] }
foreach y $ydec {
    set d [mos nfet $X0 $y 10 2 80]
    set st [dict get $d stripes]
    set ks {}
    for {set k 0} {$k <= 80} {incr k} {lappend ks $k}
    strap $d $ks [expr {$y - 4.5}] [expr {$y + 4.5}]
    lassign [dict get $d ring] rx1 ry1 rx2 ry2
    foreach k $ks {
        set x [lindex $st $k]
        if {[clear $x [expr {$y - 4.5}] [expr {$y + 4.5}]]} { via v2 $x $y 0.14 4.2 }
        if {$k % 3 == 0 && ![nearfeed $x] && [clear $x [expr {$ry1 - 0.4}] [expr {$ry1 + 0.4}]]} { stack $x $ry1 1 3 }
    }
    foreach yb [list [dict get $d ytop] [dict get $d ybot]] {
        hwire m1 [dict get $d bx2] 238.6 $yb 0.115
    }
}

# vss sheet on metal 3 under the MIM bottom plates, out to both vss straps;
# the gate bars rise through holes in it to the vdd plane
set ysheet1 126.5
set ysheet2 222.5
rect m3 0.5 $ysheet1 237.6 $ysheet2
set bars {}
foreach y $ydec { lappend bars [expr {$y + 5.275}] [expr {$y - 5.275}] }
foreach yb $bars {
    box values 237.3um [f [expr {$yb - 1.1}]]um 239.5um [f [expr {$yb + 1.1}]]um
    erase m3
}
foreach yb $bars { stack 238.6 $yb 1 4 }

# Gate bar feeds at the MIM gaps and at the left end. Each is a two-cut via 1
# on the bar and a single-cut via 2 and via 3 through an island cut out of
# the vss sheet. The left ends reach their islands on metal 2 sheets that run
# under the first MIM unit of each row, because no via 2 may sit under it.
proc feedstack {x y from to} {
    if {$from == 1} {
        rect m1 [expr {$x - 0.35}] [expr {$y - 0.13}] [expr {$x + 0.35}] [expr {$y + 0.13}]
        via v1 $x $y 0.3 0.13
        rect m2 [expr {$x - 0.35}] [expr {$y - 0.16}] [expr {$x + 0.35}] [expr {$y + 0.16}]
    }
    if {$to == 4} {
        set yh [expr {$y - 0.65 < 127.0 ? 126.45 : $y - 0.65}]
        box values [f [expr {$x - 0.9}]]um [f $yh]um [f [expr {$x + 0.65}]]um [f [expr {$y + 0.65}]]um
        erase m3
        rect m2 [expr {$x - 0.25}] [expr {$y - 0.16}] [expr {$x + 0.25}] [expr {$y + 0.16}]
        via v2 $x $y
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        via v3 $x $y
        rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

set xbar [expr {[dict get $d bx1] + 0.35}]
set leftsheet {}
dict for {yr xs} $feedx {
    set mine {}
    foreach yb $bars { if {abs($yb - $yr) < 15.2} { lappend mine $yb } }
    set mine [lsort -real $mine]
    set xl [lindex $xs 0]

    # Draw the gap feeds
    foreach yb $mine {
        foreach xf [lrange $xs 1 end] { feedstack $xf $yb 1 4 }
    }

    # Draw the left-end sheet, the bar taps and the islands
    set ylo [expr {max([lindex $mine 0] - 1.5, 126.6)}]
    set yhi [expr {min([lindex $mine end] + 1.5, 222.0)}]
    rect m2 [expr {$xl - 0.35}] $ylo 52.6 $yhi
    dict set leftsheet $yr [list [llength $mine] [expr {$yhi - $ylo}]]
    foreach yb $mine {
        rect m2 52.5 [expr {$yb - 0.3}] [expr {$xbar + 0.35}] [expr {$yb + 0.3}]
        feedstack $xbar $yb 1 2
        feedstack $xl $yb 2 4
    }
}

# Feed estimate for the gate network check: every bar, its fingers and its
# feeds with their resistance from the kit's sheet and via values
set rate {m1 0.125 m2 0.125 v1 4.5 v23 3.41 poly 48.0 pcon 150.0}
proc ohm {key} { dict get $::rate $key }
set pitch [dict get $d pitch]
set rbar [expr {[ohm m1] * $pitch / 0.23}]
set rgap [expr {[ohm v1] / 2 + 2 * [ohm v23]}]
set rright [expr {[ohm m1] * (238.6 - [dict get $d bx2]) / 0.23 + [ohm v1] + 2 * [ohm v23]}]

# Each finger end has five poly contacts and 0.275 um of poly head; the
# 10 um gate, fed from both ends, adds a sixth of its resistance at each end.
set rend [expr {[ohm pcon] / 5 + [ohm poly] * 0.275 / 2.0 + [ohm poly] * 5.0 / 6.0}]
set feedtext "# mahos_core decoupling gate feed, written by layout/mahos_core.tcl\n"
append feedtext [format "finger %.2f\n" $rend]
set x0 [lindex [dict get $d fingers] 0]
foreach y $ydec r {0 1 2 3 4 5 6 7} {
    foreach side {t b} yb [list [expr {$y + 5.275}] [expr {$y - 5.275}]] {
        append feedtext [format "bar r%d%s %d %.3f %.3f 80 %.4f\n" $r $side $r $x0 $pitch $rbar]
        dict for {yr xs} $feedx {
            if {abs($yb - $yr) >= 15.2} continue
            # The left sheet's width is shared by the bars that it serves
            lassign [dict get $leftsheet $yr] n span
            set xl [lindex $xs 0]
            set rleft [expr {$rgap + [ohm m2] * (($xbar - 52.6) / 0.6 + (52.6 - $xl) * $n / $span)}]
            append feedtext [format "feed r%d%s %.3f %.3f\n" $r $side [dict get $d bx1] $rleft]
            foreach xf [lrange $xs 1 end] { append feedtext [format "feed r%d%s %.3f %.3f\n" $r $side $xf $rgap] }
        }
        append feedtext [format "feed r%d%s %.3f %.3f\n" $r $side [dict get $d bx2] $rright]
    }
}
foreach y $ydec { rect m3 237.0 [expr {$y - 0.5}] 241.5 [expr {$y + 0.5}] }
rect m3 241.0 $ysheet1 249.0 $ysheet2
for {set y 131.0} {$y < 220} {set y [expr {$y + 10.0}]} {
    viaarray 1.0 [expr {$y - 3.5}] 7.8 [expr {$y + 3.5}] 3 5
    viaarray 242.0 [expr {$y - 3.5}] 248.4 [expr {$y + 3.5}] 3 5
}

# MIM units, their tops joined into a vdd plane that keeps clear of the
# bottom-plate strips
foreach yr {142.0 174.5 207.0} n {6 5 5} {
    set xa 8.8
    for {set c 0} {$c < $n} {incr c} {
        set u [mim [expr {$dcentre + ($c - ($n - 1) / 2.0) * $dpitch}] $yr 30 30]
        lassign [dict get $u strip] sl y1 sr y2
        rect m4 $xa [expr {$yr - 16.25}] [expr {$sl - 0.85}] [expr {$yr + 16.25}]
        set xa [expr {$sr + 0.85}]
    }
    rect m4 $xa [expr {$yr - 16.25}] 239.5 [expr {$yr + 16.25}]
}

# Ports, labelled on metal
proc portlabel {name layer x y} {
    box values [f [expr {$x - 0.1}]]um [f [expr {$y - 0.1}]]um [f [expr {$x + 0.1}]]um [f [expr {$y + 0.1}]]um
    label $name c $layer
}
portlabel vdd metal4 237.5 100.0
portlabel vss metal5 4.5 100.0
portlabel iref metal4 126.0 [busy iref]
portlabel on_a metal3 {*}[dict get $drivers a input]
portlabel on_b metal3 {*}[dict get $drivers b input]
portlabel low_on metal3 {*}$glow_on
foreach net {hold_rst clk} { portlabel $net metal4 6.0 [track $net] }
portlabel cmp metal4 6.0 [track out]
portlabel coil metal4 73.0 $ytr
portlabel rfout metal4 12.0 62.8

# Write the cell with its generated subcells
select top cell
puts [format "mahos_core: %.1f um x %.1f um" [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
set gds [expr {[info exists ::env(MAHOS_GDS)] ? $::env(MAHOS_GDS) : "build/layout/mahos_core.gds"}]
gds write $gds
puts "mahos_core: wrote $gds"
set out [open [file rootname $gds].feed w]
puts -nonewline $out $feedtext
close $out
puts "mahos_core: wrote [file rootname $gds].feed"
set out [open [file rootname $gds].well w]
puts -nonewline $out $wellText
close $out
puts "mahos_core: wrote [file rootname $gds].well"
quit -noprompt
