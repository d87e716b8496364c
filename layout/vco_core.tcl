# Magic batch script: draws vco_core from the SKY130 device generators.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_core.tcl

# SETUP
set root [pwd]
set out [file join $root build layout]
file mkdir [file join $out cells]
cd [file join $out cells]
snap internal
cellname rename (UNNAMED) vco_core
load vco_core

# UNITS AND PAINT
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc um {x} { return [expr {$x / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set a [u [expr {min($x1, $x2)}]]
    set b [u [expr {min($y1, $y2)}]]
    set c [u [expr {max($x1, $x2)}]]
    set d [u [expr {max($y1, $y2)}]]
    box values $a $b $c $d
    paint $layer
}

# a horizontal or vertical wire of the given width between two points
proc seg {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    } else {
        error "wire $layer ($x1 $y1) ($x2 $y2) is not straight"
    }
}

# a path through points, each leg straight
proc path {layer width args} {
    set points $args
    for {set i 0} {$i < [llength $points] - 2} {incr i 2} {
        seg $layer $width {*}[lrange $points $i [expr {$i + 3}]]
    }
}

# VIAS
# Each cut is drawn with pads on both metals large enough for the directional enclosures.
array set viasize {1 0.26 2 0.28 3 0.32 4 1.18}
array set padsize {1 0.32 2 0.50 3 0.50 4 1.60}
array set metal {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5}
array set cut {1 via1 2 via2 3 via3 4 via4}

proc via {level x y} {
    global viasize padsize metal cut
    set p [expr {$padsize($level) / 2.0}]
    set lower $level
    set upper [expr {$level + 1}]
    set pl [expr {$lower == 4 ? 0.59 : ($lower == 1 ? 0.16 : ($lower == 2 ? 0.19 : 0.25))}]
    rect $metal($lower) [expr {$x - $pl}] [expr {$y - $pl}] [expr {$x + $pl}] [expr {$y + $pl}]
    rect $metal($upper) [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    set v [expr {$viasize($level) / 2.0}]
    rect $cut($level) [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
}

# LABELS
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

proc netlabel {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# DEVICES
# Every generated cell is saved once and read back, so the script knows where its
# contacts are. Rectangles are kept in um in the top cell's coordinates.
proc readmag {file} {
    set rects [dict create]
    set layer ""
    set f [open $file]
    foreach line [split [read $f] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list [um $a] [um $b] [um $c] [um $d]]
        }
    }
    close $f
    return $rects
}

proc place {inst gen x y {orient ""} args} {
    global geo
    set key [list $gen {*}$args]
    if {![info exists ::made($key)]} {
        set ::made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$gen {*}$args]
    }
    set cell $::made($key)
    if {![info exists ::parsed($cell)]} {
        load $cell
        save $cell
        set ::parsed($cell) [readmag $cell.mag]
    }
    load vco_core
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orient child 0 0 parent [u $x] [u $y]
    }
    identify $inst
    set sx [expr {$orient eq "h" || $orient eq "180" ? -1 : 1}]
    set sy [expr {$orient eq "v" || $orient eq "180" ? -1 : 1}]
    set placed [dict create]
    dict for {layer rects} $::parsed($cell) {
        foreach r $rects {
            lassign $r a b c d
            set xa [expr {$x + $sx * $a}]
            set xc [expr {$x + $sx * $c}]
            set yb [expr {$y + $sy * $b}]
            set yd [expr {$y + $sy * $d}]
            dict lappend placed $layer [list [expr {min($xa,$xc)}] [expr {min($yb,$yd)}] [expr {max($xa,$xc)}] [expr {max($yb,$yd)}]]
        }
    }
    set geo($inst) $placed
    set geo($inst,x) $x
    set geo($inst,y) $y
    return $inst
}

proc rects {inst layer} {
    global geo
    if {[dict exists $geo($inst) $layer]} { return [dict get $geo($inst) $layer] }
    return {}
}

proc bbox {inst} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach layer {nwell pwell locali metal1 metal3 metal4 psubdiff nsubdiff} {
        foreach r [rects $inst $layer] {
            lassign $r a b c d
            set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
            set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# gate contact pads on metal1, split into those above and below the device centre
proc gatepads {inst} {
    global geo
    set top {}; set bottom {}
    foreach r [rects $inst polycont] {
        lassign $r a b c d
        set pad [list [expr {$a - 0.06}] [expr {$b - 0.03}] [expr {$c + 0.06}] [expr {$d + 0.03}]]
        if {($b + $d) / 2.0 > $geo($inst,y)} { lappend top $pad } else { lappend bottom $pad }
    }
    return [list [lsort -real -index 0 $top] [lsort -real -index 0 $bottom]]
}

proc sdstripes {inst} {
    set out {}
    foreach layer {ndiffc pdiffc} {
        foreach r [rects $inst $layer] {
            lassign $r a b c d
            lappend out [list [expr {$a - 0.03}] [expr {$b - 0.06}] [expr {$c + 0.03}] [expr {$d + 0.06}]]
        }
    }
    return [lsort -real -index 0 $out]
}

proc normrect {r} {
    lassign $r a b c d
    return [list [expr {min($a,$c)}] [expr {min($b,$d)}] [expr {max($a,$c)}] [expr {max($b,$d)}]]
}

proc mid {r} { lassign $r a b c d; return [expr {($b + $d) / 2.0}] }

# TRANSISTOR WIRING
# Gate pads are joined by a metal1 bar above and below the fingers. Drains (even
# stripes, drain first as the generator draws them) are strapped on metal2 in the
# upper half, sources in the lower half. Returns the two straps and the gate bars.
proc mos {inst {order left} {flip 0} {straps 1}} {
    global geo
    set y0 $geo($inst,y)
    set s [sdstripes $inst]
    if {$order eq "right"} { set s [lreverse $s] }
    set up [expr {$flip ? -1 : 1}]
    lassign [lindex $s 0] a b c d
    set half [expr {($d - $b) / 2.0 - 0.06}]
    lassign [gatepads $inst] top bottom
    set bars {}
    foreach pads [list $top $bottom] side {1 -1} {
        if {[llength $pads] == 0} { continue }
        set x1 [lindex [lindex $pads 0] 0]
        set x2 [lindex [lindex $pads end] 2]
        lassign [lindex $pads 0] - y1 - y2
        # a lone pad is below the metal1 minimum area
        if {$x2 - $x1 < 0.4} {
            set xc [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$xc - 0.2}]; set x2 [expr {$xc + 0.2}]
        }
        rect metal1 $x1 $y1 $x2 $y2
        lappend bars [list $x1 $y1 $x2 $y2 $side]
    }
    set drain {}; set source {}
    if {$straps && $half >= 0.55} {
        set dx {}; set sx {}
        set i 0
        foreach r $s {
            lassign $r a b c d
            set xc [expr {($a + $c) / 2.0}]
            if {$i % 2 == 0} {
                set ya [expr {$y0 + $up * 0.15}]; set yb [expr {$y0 + $up * ($half - 0.07)}]
                lappend dx $xc
            } else {
                set ya [expr {$y0 - $up * ($half - 0.07)}]; set yb [expr {$y0 - $up * 0.15}]
                lappend sx $xc
            }
            if {$ya > $yb} { set t $ya; set ya $yb; set yb $t }
            # the stripe is narrower than a cut, so it is widened around each one
            rect metal1 [expr {$xc - 0.13}] [expr {$ya - 0.03}] [expr {$xc + 0.13}] [expr {$yb + 0.03}]
            rect via1 [expr {$xc - 0.13}] $ya [expr {$xc + 0.13}] $yb
            incr i
        }
        set dx [lsort -real $dx]; set sx [lsort -real $sx]
        set drain [list [expr {[lindex $dx 0] - 0.19}] [expr {$y0 + $up * 0.12}] [expr {[lindex $dx end] + 0.19}] [expr {$y0 + $up * ($half - 0.04)}]]
        set source [list [expr {[lindex $sx 0] - 0.19}] [expr {$y0 - $up * ($half - 0.04)}] [expr {[lindex $sx end] + 0.19}] [expr {$y0 - $up * 0.12}]]
        set drain [normrect $drain]; set source [normrect $source]
        rect metal2 {*}$drain
        rect metal2 {*}$source
    }
    set geo($inst,drain) $drain
    set geo($inst,source) $source
    set geo($inst,bars) $bars
    set geo($inst,stripes) $s
    return $inst
}

# metal1 gate bar to metal3 at x
proc gatevia {inst x {which both} {up 2}} {
    global geo
    set ys {}
    foreach bar $geo($inst,bars) {
        lassign $bar x1 y1 x2 y2 side
        if {$which ne "both" && $which != $side} { continue }
        # the cut reaches outward from the bar so its pad clears the stripes
        set yc [expr {$side > 0 ? $y1 + 0.16 : $y2 - 0.16}]
        via 1 $x $yc
        if {$up > 1} { via 2 $x $yc }
        lappend ys $yc
    }
    return $ys
}

# via from a metal2 strap up to metal3 at x
proc strapvia {rect x} {
    lassign $rect x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    via 2 $x $yc
    return $yc
}

# guard ring strip on metal1 (drawn by viagt or viagb) to metal3 at x
proc guardvia {inst side x} {
    global geo
    set best {}
    foreach layer {psubdiffcont nsubdiffcont} {
        foreach r [rects $inst $layer] {
            lassign $r a b c d
            if {$c - $a < $d - $b} { continue }
            if {$best eq "" || ($side > 0 && $b > [lindex $best 1]) || ($side < 0 && $b < [lindex $best 1])} { set best $r }
        }
    }
    set yc [mid $best]
    via 1 $x $yc
    via 2 $x $yc
    return $yc
}

# metal3 line between two points with vias to metal4 where asked
proc m3 {x y1 y2} { seg metal3 0.5 $x $y1 $x $y2 }

# A rectangle in the current core's frame: o runs outward from the core's centre.
# A cut layer drawn over an area is written to GDS as an array of cuts.
proc crect {layer o1 y1 o2 y2} {
    rect $layer [expr {$::corex + $::cores * $o1}] $y1 [expr {$::corex + $::cores * $o2}] $y2
}

# FLOORPLAN
# Core A lies left of the axis and core B is its mirror image. p1 and p2 run on
# metal4 above the centre line, p3 and p4 below it.
set Yp 21.0
set Yv 24.5
set Ybus(b0) -27.0; set Ybus(b1) -28.0; set Ybus(b2) -29.0; set Ybus(b3) -30.0
set Ybus(b0b) -31.0; set Ybus(b1b) -32.0; set Ybus(b2b) -33.0; set Ybus(b3b) -34.0
set Ybus(vctrl) -35.0; set Ybus(vvar) -36.0; set Ybus(mode_h) -37.0; set Ybus(mode_l) -38.0
# CORES
proc core {sx} {
    global Yp Yv
    set xc [expr {$sx * 22.0}]
    set h [expr {$sx > 0 ? "h" : ""}]
    set hv [expr {$sx > 0 ? "180" : "v"}]
    set order [expr {$sx > 0 ? "right" : "left"}]
    set n [expr {$sx > 0 ? "b" : "a"}]
    set x [list]
    foreach o {-5.0 -4.8 -2.2 -1.0 1.0 4.8 6.0} { lappend x [expr {$xc + $sx * $o}] }
    lassign $x xguard xta1 xgt xg1 xg2 xta2 xtg

    place xmtail$n pfet_01v8 $xc 0 $h w 5 l 0.25 nf 24 guard 1 viagt 100 viagb 100
    mos xmtail$n $order
    place xmp${n}1 pfet_01v8 $xc 8.0 $h w 3 l 0.15 nf 32 guard 1 viagb 100
    mos xmp${n}1 $order
    place xmn${n}1 nfet_01v8_lvt $xc 14.2 $h w 3 l 0.15 nf 16 guard 1 viagt 100
    mos xmn${n}1 $order
    place xmp${n}2 pfet_01v8 $xc -8.0 $hv w 3 l 0.15 nf 32 guard 1 viagb 100
    mos xmp${n}2 $order 1
    place xmn${n}2 nfet_01v8_lvt $xc -14.2 $hv w 3 l 0.15 nf 16 guard 1 viagt 100
    mos xmn${n}2 $order 1

    # cross-coupled gates
    gatevia xmp${n}1 $xg1; set top [lindex [gatevia xmn${n}1 $xg1] 0]
    m3 $xg1 -$Yp $top; via 3 $xg1 -$Yp
    gatevia xmp${n}2 $xg2; set bottom [lindex [gatevia xmn${n}2 $xg2] 1]
    m3 $xg2 $Yp $bottom; via 3 $xg2 $Yp
    set ::corex $xc; set ::cores $sx
    set gateend [list [expr {$top + 0.55}] [expr {$bottom - 0.55}]]

    # tail gate
    set ys [gatevia xmtail$n $xgt]
    m3 $xgt [lindex $ys 1] 26.6; via 3 $xgt 26.6

    # tail source to vdd: cut arrays up to metal4 and on to the metal5 strap
    crect metal3 1.55 -2.38 6.25 -0.27
    crect via2 1.58 -2.35 6.08 -0.3
    crect via3 1.58 -2.35 6.2 -0.3
    crect metal4 1.3 -2.45 6.3 0.5
    crect metal4 -1.4 -2.45 1.4 3.55
    crect via4 -1.39 -2.44 1.39 3.54
    foreach side {1 -1} {
        set yg [guardvia xmtail$n $side $xtg]
        m3 $xtg $yg 0; via 3 $xtg 0
    }

    # tail node: the drain and both PMOS sources share four metal3 plates, each
    # narrower than 3 um to keep the plain spacing rule
    foreach {o1 o2} {-7.35 -5.35 -5.05 -2.75} { crect metal3 $o1 -7.83 $o2 7.83 }
    foreach {o1 o2} {2.25 3.75 4.05 5.45} { crect metal3 $o1 0.14 $o2 7.83 }
    foreach {o1 o2} {-6.62 -5.38 -5.02 -2.78 2.28 3.72 4.08 5.42} { crect via2 $o1 0.17 $o2 2.35 }
    foreach {o1 o2} {-7.32 -5.38 -5.02 -2.78 2.28 3.72 4.08 5.42} { crect via2 $o1 6.65 $o2 7.8 }
    foreach {o1 o2} {-7.32 -5.38 -5.02 -2.78} { crect via2 $o1 -7.8 $o2 -6.65 }
    guardvia xmp${n}1 -1 $xta1
    guardvia xmp${n}1 -1 $xta2
    guardvia xmp${n}2 1 $xta1
    m3 $xta2 7.5 27.8; via 3 $xta2 27.8

    # the tail capacitor's riser passes between p1 lines, so a stub of the tail node
    # passes the p3 lines the same way
    m3 $xta2 [strapvia $::geo(xmp${n}2,source) $xta2] -26.2

    foreach s {1 -1} dev [list xmn${n}1 xmn${n}2] side {1 -1} {
        # PMOS drains rise to the port bus in two outer columns
        foreach {o1 o2 v1 v2} {5.35 7.9 5.38 7.82 -7.9 -5.6 -7.82 -5.63} {
            crect metal3 $o1 [expr {$s * 8.14}] $o2 [expr {$s * 21.98}]
            crect via2 $v1 [expr {$s * 8.2}] $v2 [expr {$s * 9.35}]
            crect via3 [expr {$o1 + 0.03}] [expr {$s * 20.05}] [expr {$o2 - 0.03}] [expr {$s * 21.95}]
        }

        # NMOS drains rise to the port bus in the three windows between the gate lines
        set w2 [expr {$s > 0 ? [list -1.65 0.45] : [list -0.45 1.25]}]
        set yw [lindex $gateend [expr {$s > 0 ? 0 : 1}]]
        crect metal3 1.55 [expr {$s * 14.37}] 4.1 [expr {$s * 21.98}]
        crect metal3 -0.45 [expr {$s * 14.37}] 0.45 [expr {$s * 21.98}]
        crect metal3 {*}[lindex $w2 0] $yw {*}[lindex $w2 1] [expr {$s * 21.98}]
        crect metal3 -4.45 [expr {$s * 14.37}] -2.75 [expr {$s * 21.98}]
        foreach {o1 o2} {1.58 3.98 -0.42 0.42 -3.98 -2.78} { crect via2 $o1 [expr {$s * 14.4}] $o2 [expr {$s * 15.55}] }
        foreach {o1 o2} [list 1.58 4.07 [expr {[lindex $w2 0] + 0.03}] [expr {[lindex $w2 1] - 0.03}] -4.42 -2.78] {
            crect via3 $o1 [expr {$s * 20.05}] $o2 [expr {$s * 21.95}]
        }

        # NMOS sources drop to the ground rail between the pair devices
        foreach {o1 o2 v1 v2 w1 w2} {1.55 4.0 1.58 3.5 1.58 3.97 -0.45 0.45 -0.42 0.42 -0.42 0.42 -4.45 -2.75 -3.5 -2.78 -4.42 -2.78} {
            crect metal3 $o1 [expr {$s * 10.0}] $o2 [expr {$s * 14.03}]
            crect via2 $v1 [expr {$s * 12.85}] $v2 [expr {$s * 14.0}]
            crect via3 $w1 [expr {$s * 10.05}] $w2 [expr {$s * 11.95}]
        }

        # guard ring to the outer ground rail
        set yg [guardvia $dev $side $xguard]
        m3 $xguard $yg [expr {$side * $Yv}]; via 3 $xguard [expr {$side * $Yv}]
    }
}

core -1
core 1

# MODE SWITCHES
# The low-mode pair sits on the axis, the high-mode pairs either side of it. Each
# port reaches its two switches over one metal3 line, and the two diagonal links
# of the high mode cross on metal4 just above p3 and p4.
proc switches {} {
    global Yp
    place xmsl12n nfet_01v8_lvt 0 16.3 "" w 4 l 0.15 nf 13 guard 1
    mos xmsl12n
    place xmsl12p pfet_01v8 0 10.0 "" w 3.2 l 0.15 nf 15 guard 1 viagb 100
    mos xmsl12p
    place xmsl34n nfet_01v8_lvt 0 -16.3 v w 4 l 0.15 nf 13 guard 1
    mos xmsl34n left 1
    place xmsl34p pfet_01v8 0 -10.0 v w 3.2 l 0.15 nf 15 guard 1 viagb 100
    mos xmsl34p left 1
    foreach sx {-1 1} name {14 23} {
        set h [expr {$sx > 0 ? "h" : ""}]
        set order [expr {$sx > 0 ? "right" : "left"}]
        place xmsh${name}n nfet_01v8_lvt [expr {$sx * 7.0}] 3.2 $h w 4 l 0.15 nf 13 guard 1
        mos xmsh${name}n $order
        place xmsh${name}p pfet_01v8 [expr {$sx * 7.0}] -3.2 $h w 3.2 l 0.15 nf 15 guard 1 viagt 100
        mos xmsh${name}p $order
    }

    # low mode: p1-p2 above, p3-p4 below
    foreach dev {xmsl12n xmsl12p} { strapvia $::geo($dev,drain) -2.5; strapvia $::geo($dev,source) 2.5 }
    foreach dev {xmsl34n xmsl34p} { strapvia $::geo($dev,drain) -2.5; strapvia $::geo($dev,source) 2.5 }
    foreach sx {-1 1} {
        set x [expr {$sx * 2.5}]
        m3 $x [mid $::geo(xmsl12p,[expr {$sx < 0 ? "drain" : "source"}])] $Yp; via 3 $x $Yp
        m3 $x [mid $::geo(xmsl34p,[expr {$sx < 0 ? "drain" : "source"}])] -$Yp; via 3 $x -$Yp
    }

    # high mode: p1-p4 left, p2-p3 right
    foreach sx {-1 1} name {14 23} ext {-19.0 -17.6} {
        set xd [expr {$sx * 9.5}]
        set xs [expr {$sx * 5.0}]
        foreach dev [list xmsh${name}n xmsh${name}p] {
            strapvia $::geo($dev,drain) $xd
            strapvia $::geo($dev,source) $xs
        }
        m3 $xd [mid $::geo(xmsh${name}p,drain)] $Yp; via 3 $xd $Yp
        m3 $xs [mid $::geo(xmsh${name}n,source)] $ext; via 3 $xs $ext
        set xfar [expr {-$sx * 9.0}]
        seg metal4 0.6 $xs $ext $xfar $ext
        seg metal4 0.6 $xfar $ext $xfar -$Yp

        # the mirror image above p1 and p2, on p2 and p1, for the upper buses' share
        seg metal4 0.6 $xs [expr {-$ext}] $xfar [expr {-$ext}]
        seg metal4 0.6 $xfar [expr {-$ext}] $xfar $Yp
    }

    # gates: mode_h at x = -0.8, mode_l at x = 0.8, both down to their control buses
    set top [lindex [gatevia xmsl12n 0.8] 0]; gatevia xmsl34n 0.8
    m3 0.8 $::Ybus(mode_l) [expr {$Yp + 2.0}]; via 3 0.8 $::Ybus(mode_l)
    set top [lindex [gatevia xmsl12p -0.8] 0]; gatevia xmsl34p -0.8
    m3 -0.8 $::Ybus(mode_h) [expr {$Yp + 2.0}]; via 3 -0.8 $::Ybus(mode_h)
    foreach sx {-1 1} name {14 23} {
        set xg [expr {$sx * 4.7}]
        foreach y [gatevia xmsh${name}n $xg both 1] {
            seg metal2 0.38 $xg $y -0.8 $y; via 2 -0.8 $y
        }
        foreach y [gatevia xmsh${name}p $xg both 1] {
            seg metal2 0.38 $xg $y 0.8 $y; via 2 0.8 $y
        }
    }

    # wells of the PMOS switches to the supply rail at y = 0
    foreach sx {-1 1} {
        set x [expr {$sx * 3.8}]
        m3 $x [guardvia xmsl12p -1 $x] [guardvia xmsl34p 1 $x]
        via 3 $x 0
        set x [expr {$sx * 10.8}]
        set y [guardvia xmsh[expr {$sx < 0 ? 14 : 23}]p 1 $x]
        via 3 $x $y
    }
}
switches

# CAPACITOR BANKS
# Each bit is a column: its switch on the centre line between the two MIMs, a
# pull-down and a bias resistor for each half. Top plates go straight up (or down)
# to the port bus on metal4. Bit lines and their complements drop on metal3 to the
# control buses below the core.

# MIM plates: the top plate connects upward on metal4, the bottom plate is the metal3 sheet
proc mimcap {inst x y orient w} {
    place $inst cap_mim_m3_1 $x $y $orient w $w l $w
    return $inst
}

proc plate {inst} { return [lindex [rects $inst mimcapcontact] 0] }
proc sheet {inst} {
    set best {}
    set area 0
    foreach r [rects $inst metal3] {
        lassign $r a b c d
        if {($c - $a) * ($d - $b) > $area} { set area [expr {($c - $a) * ($d - $b)}]; set best $r }
    }
    return $best
}

proc bank {sx} {
    global Yp Ybus geo
    set n [expr {$sx > 0 ? "b" : "a"}]
    set h [expr {$sx > 0 ? "h" : ""}]
    set hv [expr {$sx > 0 ? "180" : "v"}]
    set order [expr {$sx > 0 ? "right" : "left"}]
    set d 33.0
    foreach bit {0 1 2 3} w {2.28 2.88 4.15 5.95} sw {2.6 5.2 5.2 5.2} nf {1 1 2 4} pw {0.42 0.42 0.42 2} {
        set wm [expr {$w + 1.86}]
        set xm [expr {$sx * ($d + $wm / 2.0)}]
        set xr [expr {$sx * ($d + $wm + 1.8)}]
        set xkb [expr {$xr + $sx * 1.7}]
        set xk [expr {$xr + $sx * 2.6}]
        set d [expr {$d + $wm + 5.6}]

        # switch on the centre line
        place xmsw$n$bit nfet_01v8_lvt $xm 0 $h w $sw l 0.15 nf $nf guard 1
        mos xmsw$n$bit $order
        set xd [expr {([lindex $geo(xmsw$n$bit,drain) 0] + [lindex $geo(xmsw$n$bit,drain) 2]) / 2.0}]
        set xs [expr {([lindex $geo(xmsw$n$bit,source) 0] + [lindex $geo(xmsw$n$bit,source) 2]) / 2.0}]
        foreach y [gatevia xmsw$n$bit $xm both 1] {
            seg metal2 0.38 $xm $y $xk $y; via 2 $xk $y
        }

        foreach half {1 -1} node {x y} {
            set o [expr {$half > 0 ? $h : $hv}]
            set ymim [expr {$half * (19.2 - ($w + 0.4) / 2.0)}]
            mimcap xcb$n$bit$node $xm $ymim $o $w
            set p [plate xcb$n$bit$node]
            set s [sheet xcb$n$bit$node]

            # top plate to the port bus
            lassign $p a b c e
            if {$half > 0} { rect metal4 $a $e $c [expr {$Yp - 0.5}] } else { rect metal4 $a $b $c [expr {-$Yp + 0.5}] }

            # bottom plate to the switch
            set xl [expr {$half > 0 ? $xd : $xs}]
            set edge [expr {$half > 0 ? [lindex $s 1] + 0.3 : [lindex $s 3] - 0.3}]
            set strap [expr {$half > 0 ? $geo(xmsw$n$bit,drain) : $geo(xmsw$n$bit,source)}]
            m3 $xl [strapvia $strap $xl] $edge

            # pull-down and bias resistor; the drain is the stripe nearer the MIM and the
            # source is tied to the tap strip on the far side, which drops to ground
            set ypd [expr {$half * ($pw > 1 ? 5.0 : 4.0)}]
            place xmpd$n$bit$node nfet_01v8 [expr {$xr - $sx * 0.3}] $ypd $o w $pw l 0.15 nf 1 guard 1 viagl 100
            mos xmpd$n$bit$node $order 0 0
            set st [lsort -real -index 0 $geo(xmpd$n$bit$node,stripes)]
            set near [expr {$sx < 0 ? [lindex $st end] : [lindex $st 0]}]
            set far [expr {$sx < 0 ? [lindex $st 0] : [lindex $st end]}]
            set xpdd [expr {([lindex $near 0] + [lindex $near 2]) / 2.0}]
            set taps [lsort -real -index 0 [rects xmpd$n$bit$node psubdiffcont]]
            set tap [expr {$sx < 0 ? [lindex $taps 0] : [lindex $taps end]}]
            if {$sx < 0} {
                rect metal1 [expr {[lindex $tap 2] + 0.03}] [expr {$ypd - 0.08}] [lindex $far 0] [expr {$ypd + 0.08}]
            } else {
                rect metal1 [lindex $far 2] [expr {$ypd - 0.08}] [expr {[lindex $tap 0] - 0.03}] [expr {$ypd + 0.08}]
            }
            via 1 $xpdd $ypd
            seg metal2 0.38 $xpdd $ypd $xl $ypd; via 2 $xl $ypd
            set xt [expr {([lindex $tap 0] + [lindex $tap 2]) / 2.0}]
            set yt [expr {$half > 0 ? [lindex $tap 1] + 0.2 : [lindex $tap 3] - 0.2}]
            via 1 $xt $yt; via 2 $xt $yt
            m3 $xt $yt 0; via 3 $xt 0
            set yg [gatevia xmpd$n$bit$node $xr [expr {$half > 0 ? 1 : -1}] 1]
            seg metal2 0.38 $xr $yg $xk $yg; via 2 $xk $yg

            place xrb$n$bit$node res_xhigh_po_0p35 $xr [expr {$half * 13.6}] $o l 7 guard 1
            set ends [lsort -real -index 1 [rects xrb$n$bit$node xpolycontact]]
            set near [expr {$half > 0 ? [lindex $ends 0] : [lindex $ends end]}]
            set far [expr {$half > 0 ? [lindex $ends end] : [lindex $ends 0]}]
            set yn [expr {$half > 0 ? [lindex $near 3] - 0.3 : [lindex $near 1] + 0.3}]
            set yf [expr {$half > 0 ? [lindex $far 1] + 0.3 : [lindex $far 3] - 0.3}]
            via 1 $xr $yn; seg metal2 0.38 $xr $yn $xl $yn; via 2 $xl $yn
            via 1 $xr $yf; seg metal2 0.38 $xr $yf $xkb $yf; via 2 $xkb $yf
            m3 $xl [expr {$half * 0.5}] [expr {$half > 0 ? max($yn, $ypd) : min($yn, $ypd)}]
            if {$half > 0} { set top $yf; set topg $yg }
        }
        # bit lines run on past the upper bus, so both buses see the same crossings
        m3 $xk $Ybus(b$bit) [expr {$Yp + 2.0}]; via 3 $xk $Ybus(b$bit)
        m3 $xkb $Ybus(b${bit}b) [expr {$Yp + 2.0}]; via 3 $xkb $Ybus(b${bit}b)
    }
}
bank -1
bank 1
foreach sx {-1 1} {
    seg metal4 1.0 [expr {$sx * 33.0}] 0 [expr {$sx * 110.0}] 0
}

# VARACTORS
# Coupling MIM next to the bank, varactor and gate resistor outboard of it. The
# wells of all four gates go to vctrl on one metal2 strap.
proc varactors {sx} {
    global Yp Ybus geo
    set n [expr {$sx > 0 ? "b" : "a"}]
    set h [expr {$sx > 0 ? "h" : ""}]
    set hv [expr {$sx > 0 ? "180" : "v"}]
    set d 78.5
    set xm [expr {$sx * ($d + 5.93)}]
    set xv [expr {$sx * ($d + 11.86 + 1.2 + 6.12)}]
    set xr [expr {$sx * ($d + 11.86 + 1.2 + 12.24 + 1.6)}]
    set xvv [expr {$sx * ($d + 11.86 + 1.2 + 12.24 + 3.4)}]
    set xc [expr {$sx * ($d + 11.86 + 1.2 + 12.24 + 4.4)}]
    set xg [expr {$xv - $sx * 4.0}]
    foreach half {1 -1} i {1 2} {
        set o [expr {$half > 0 ? $h : $hv}]
        set y0 [expr {$half * 14.0}]
        mimcap xcv$n$i $xm $y0 $o 10
        lassign [plate xcv$n$i] a b c e
        if {$half > 0} { rect metal4 $a $e $c [expr {$Yp - 0.5}] } else { rect metal4 $a $b $c [expr {-$Yp + 0.5}] }
        set s [sheet xcv$n$i]

        # The generator leaves the well only 15 nm past the gate heads, so one well is
        # drawn over all four gates (they share vctrl) and the guard ring is left out.
        place xvar$n$i cap_var_lvt $xv $y0 $o w 7.5 l 0.5 nf 4 guard 0
        set pb [bbox xvar$n$i]
        set py1 1e9; set py2 -1e9
        foreach r [rects xvar$n$i poly] { set py1 [expr {min($py1, [lindex $r 1])}]; set py2 [expr {max($py2, [lindex $r 3])}] }
        rect nwell [expr {[lindex $pb 0] - 0.2}] [expr {$py1 - 0.3}] [expr {[lindex $pb 2] + 0.2}] [expr {$py2 + 0.3}]
        set xs {}
        foreach r [rects xvar$n$i nsubdiffcont] {
            lassign $r a b c e
            if {$e - $b < 1.0} { continue }
            set x [expr {($a + $c) / 2.0}]
            lappend xs $x
            rect metal1 [expr {$x - 0.13}] [expr {$y0 - 1.03}] [expr {$x + 0.13}] [expr {$y0 + 1.03}]
            rect via1 [expr {$x - 0.13}] [expr {$y0 - 1.0}] [expr {$x + 0.13}] [expr {$y0 + 1.0}]
        }
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.19}] [expr {$y0 - 1.03}] [expr {[lindex $xs end] + 0.19}] [expr {$y0 + 1.03}]
        seg metal2 0.6 $xv $y0 $xc $y0; via 2 $xc $y0

        # gate bars, joined on metal3 and taken to the coupling MIM
        set geo(xvar$n$i,y) $y0
        set bars {}
        foreach pads [gatepads xvar$n$i] side {1 -1} {
            set x1 [lindex [lindex $pads 0] 0]; set x2 [lindex [lindex $pads end] 2]
            lassign [lindex $pads 0] - y1 - y2
            rect metal1 $x1 $y1 $x2 $y2
            lappend bars [list $x1 $y1 $x2 $y2 $side]
        }
        set geo(xvar$n$i,bars) $bars
        set ys [gatevia xvar$n$i $xg]
        m3 $xg [lindex $ys 0] [lindex $ys 1]
        netlabel var$n$i metal3 $xg $y0
        set edge [expr {$sx < 0 ? [lindex $s 0] + 0.3 : [lindex $s 2] - 0.3}]
        seg metal3 0.5 $xg [expr {$y0 + 2.5}] $edge [expr {$y0 + 2.5}]

        place xrv$n$i res_xhigh_po_0p35 $xr $y0 $o l 1.8 guard 1
        set ends [lsort -real -index 1 [rects xrv$n$i xpolycontact]]
        set top [lindex $ends end]; set bottom [lindex $ends 0]
        set yt [expr {[lindex $top 3] - 0.3}]
        set yb [expr {[lindex $bottom 1] + 0.3}]
        set ygate [expr {$half > 0 ? $yt : $yb}]
        set yvar [expr {$half > 0 ? $yb : $yt}]
        via 1 $xr $ygate; seg metal2 0.38 $xr $ygate $xg $ygate; via 2 $xg $ygate
        m3 $xg $ygate [lindex $ys [expr {$half > 0 ? 0 : 1}]]
        via 1 $xr $yvar; seg metal2 0.38 $xr $yvar $xvv $yvar; via 2 $xvv $yvar
        if {$half > 0} { set vtop $yvar; set ctop $y0 }
    }
    m3 $xvv $Ybus(vvar) [expr {$Yp + 2.0}]; via 3 $xvv $Ybus(vvar)
    m3 $xc $Ybus(vctrl) [expr {$Yp + 2.0}]; via 3 $xc $Ybus(vctrl)
}
varactors -1
varactors 1

# PORT BUSES, RAILS AND CONTROL BUSES
set Xedge 113.0
foreach sx {-1 1} {
    seg metal4 2.0 [expr {$sx * 2.0}] $Yp [expr {$sx * $Xedge}] $Yp
    seg metal4 2.0 [expr {$sx * 2.0}] -$Yp [expr {$sx * $Xedge}] -$Yp
    rect metal4 [expr {$sx * 2.4}] -1.5 [expr {$sx * 31.5}] 0.5
}
seg metal4 2.0 -$Xedge $Yv $Xedge $Yv
seg metal4 2.0 -$Xedge -$Yv $Xedge -$Yv
foreach net {b0 b1 b2 b3 b0b b1b b2b b3b vctrl vvar mode_h mode_l} {
    seg metal4 0.6 -[expr {$Xedge - 1.0}] $Ybus($net) [expr {$Xedge - 1.0}] $Ybus($net)
}

# TAIL CAPACITORS
# Both sit above their cores. The tail reaches the top plate over a metal4 stub,
# the bottom plate reaches the ground rail on metal3.
set Ygtail 26.6
foreach sx {-1 1} n {a b} {
    set xc [expr {$sx * 22.0}]
    set h [expr {$sx > 0 ? "h" : ""}]
    mimcap xctail$n $xc 45.0 $h 30
    set p [plate xctail$n]
    set xt [expr {$xc + $sx * 4.8}]
    seg metal4 0.6 $xt 27.8 $xt [expr {[lindex $p 1] + 0.5}]
    set s [sheet xctail$n]
    set xj [expr {$sx * 33.0}]
    m3 $xj $Yv [expr {[lindex $s 1] + 0.5}]; via 3 $xj $Yv
}
seg metal4 0.6 -19.8 $Ygtail 19.8 $Ygtail

# TAIL FILTER CAPACITOR
# Sixteen 25 um units in two rows. Top plates are joined by metal4 bars above and
# below the array (gtail), the metal3 sheets by bridges between columns (vdd).
set Yarr 105.5
place xctail cap_mim_m3_1 0 $Yarr "" w 25 l 25 nx 8 ny 2
set sheets [lsort -real -index 0 [lsort -real -index 1 [rects xctail metal3]]]
set big {}
foreach r [rects xctail metal3] {
    lassign $r a b c d
    if {$c - $a > 20 && $d - $b > 20} { lappend big $r }
}
set big [lsort -real -index 0 $big]
set arrtop -1e9; set arrbottom 1e9; set arrleft 1e9; set arrright -1e9
foreach r $big {
    lassign $r a b c d
    set arrtop [expr {max($arrtop, $d)}]; set arrbottom [expr {min($arrbottom, $b)}]
    set arrleft [expr {min($arrleft, $a)}]; set arrright [expr {max($arrright, $c)}]
}
set ytopbar [expr {$arrtop + 1.6}]
set ybotbar [expr {$arrbottom - 1.6}]
foreach r [rects xctail mimcapcontact] {
    lassign $r a b c d
    set xc [expr {($a + $c) / 2.0}]
    if {($b + $d) / 2.0 > $Yarr} {
        rect metal4 [expr {$xc - 1.0}] $d [expr {$xc + 1.0}] $ytopbar
    } else {
        rect metal4 [expr {$xc - 1.0}] $ybotbar [expr {$xc + 1.0}] $b
    }
}
seg metal4 1.0 $arrleft $ytopbar $arrright $ytopbar
seg metal4 1.0 $arrleft $ybotbar $arrright $ybotbar
foreach r $big {
    lassign $r a b c d
    if {$c < $arrright - 1.0} {
        foreach y [list [expr {$b + 2.0}] [expr {($b + $d) / 2.0}] [expr {$d - 2.0}]] {
            rect metal3 [expr {$c - 0.1}] [expr {$y - 0.5}] [expr {$c + 3.0}] [expr {$y + 0.5}]
        }
    }
}
seg metal4 0.6 0 $Ygtail 0 $ybotbar

# BIAS SWITCHING AND ONE-SHOT
# Single-finger devices in two rows, PMOS above NMOS, with the nets on metal3
# tracks between the rows. Sources tie to the adjoining tap, whose metal1 strip
# also reaches the supply rail on metal2.
set yN 33.0
set yP 45.2
set track(en) 42.6; set track(bypassb) 41.8; set track(gtail) 41.0; set track(ibias) 40.2
set track(enb) 39.4; set track(enbuf) 38.6; set track(delayb) 37.8; set track(delay) 37.0
set track(bypass) 36.2
set yvssrail 31.55
set yvddrail 49.0

proc stripex {inst i} {
    global geo
    lassign [lindex $geo($inst,stripes) $i] a b c d
    return [expr {($a + $c) / 2.0}]
}

# source stripe bridged to the tap on its right
proc tietap {inst {dy 0}} {
    global geo
    lassign [lindex $geo($inst,stripes) end] a b c d
    set y [expr {$geo($inst,y) + $dy}]
    set guard [lindex [lsort -real -index 0 [concat [rects $inst psubdiffcont] [rects $inst nsubdiffcont]]] end]
    rect metal1 $c [expr {$y - 0.08}] [expr {[lindex $guard 0] - 0.03}] [expr {$y + 0.08}]
}

# the tap strip on the right, from its end to a supply rail on metal2
proc railtie {inst side rail} {
    set best [lindex [lsort -real -index 0 [concat [rects $inst psubdiffcont] [rects $inst nsubdiffcont]]] end]
    lassign $best a b c d
    set x [expr {($a + $c) / 2.0}]
    set y [expr {$side > 0 ? $d - 0.2 : $b + 0.2}]
    via 1 $x $y
    seg metal2 0.38 $x $y $x $rail
}

proc pair {x pname pw nname nw {l 0.15}} {
    global yN yP
    place $pname pfet_01v8 $x $yP "" w $pw l $l nf 1 guard 1 viagr 100
    mos $pname left 0 0
    place $nname nfet_01v8 $x $yN "" w $nw l $l nf 1 guard 1 viagr 100
    mos $nname left 0 0
}

# gate of the upper device joined to the gate of the lower one on metal1
proc gatejoin {p n} {
    global geo
    set pb [lindex $geo($p,bars) 1]
    set nt [lindex $geo($n,bars) 0]
    set x [expr {([lindex $pb 0] + [lindex $pb 2]) / 2.0}]
    rect metal1 [expr {$x - 0.13}] [lindex $nt 1] [expr {$x + 0.13}] [lindex $pb 3]
    return $x
}

proc gatetotrack {x net} {
    global track
    via 1 $x $track($net)
    via 2 $x $track($net)
}

# drains of the pair joined on a metal2 line left of the column
proc drainjoin {p n net {dy 0} {dyp 0}} {
    global geo yN yP track
    set xp [stripex $p 0]
    set xn [stripex $n 0]
    set xl [expr {$xp - 1.2}]
    set y [expr {$yN + $dy}]
    set yp [expr {$yP + $dyp}]
    via 1 $xp $yp; via 1 $xn $y
    seg metal2 0.38 $xp $yp $xl $yp
    seg metal2 0.38 $xl $yp $xl $y
    seg metal2 0.38 $xl $y $xn $y
    via 2 $xl $track($net)
}

proc supplyties {p n} {
    global yvddrail yvssrail
    if {$p ne ""} { tietap $p; railtie $p 1 $yvddrail }
    if {$n ne ""} { tietap $n; railtie $n -1 $yvssrail }
}

set x0 -108.0
set col {}
for {set i 0} {$i < 10} {incr i} { lappend col [expr {$x0 + 3.2 * $i}] }
lassign $col c1 c2 c3 c4 c5 c6 c7 c8 c9 c10

# enable inverter, buffer, delay inverter
pair $c1 xmeninvp 2 xmeninvn 1
gatetotrack [gatejoin xmeninvp xmeninvn] en
drainjoin xmeninvp xmeninvn enb
supplyties xmeninvp xmeninvn
pair $c2 xmenbufp 2 xmenbufn 1
gatetotrack [gatejoin xmenbufp xmenbufn] enb
drainjoin xmenbufp xmenbufn enbuf
supplyties xmenbufp xmenbufn
pair $c3 xmdelinvp 0.84 xmdelinvn 0.42 1
gatetotrack [gatejoin xmdelinvp xmdelinvn] delay
drainjoin xmdelinvp xmdelinvn delayb
supplyties xmdelinvp xmdelinvn

# NAND of en and delayb: the two NMOS in series through nandmid
pair $c4 xmnandp1 1 xmnandn1 1
gatetotrack [gatejoin xmnandp1 xmnandn1] en
drainjoin xmnandp1 xmnandn1 bypassb 0.3
supplyties xmnandp1 ""
pair $c5 xmnandp2 1 xmnandn2 1
gatetotrack [gatejoin xmnandp2 xmnandn2] delayb
set xp [stripex xmnandp2 0]
via 1 $xp $yP
seg metal2 0.38 $xp $yP [expr {$xp - 1.2}] $yP
seg metal2 0.38 [expr {$xp - 1.2}] $yP [expr {$xp - 1.2}] $track(bypassb)
via 2 [expr {$xp - 1.2}] $track(bypassb)
set xs [stripex xmnandn1 1]
set xd [stripex xmnandn2 0]
set ym [expr {$yN - 0.3}]
via 1 $xs $ym; via 1 $xd $ym
seg metal2 0.38 $xs $ym $xd $ym
supplyties xmnandp2 xmnandn2

# bypass inverter
pair $c6 xmbypinvp 2 xmbypinvn 1
gatetotrack [gatejoin xmbypinvp xmbypinvn] bypassb
drainjoin xmbypinvp xmbypinvn bypass
supplyties xmbypinvp xmbypinvn

# delay reset
place xmdelayreset nfet_01v8 $c7 $yN "" w 1 l 0.15 nf 1 guard 1 viagr 100
mos xmdelayreset left 0 0
set nt [lindex $geo(xmdelayreset,bars) 0]
set xg [expr {([lindex $nt 0] + [lindex $nt 2]) / 2.0}]
rect metal1 [expr {$xg - 0.13}] [lindex $nt 1] [expr {$xg + 0.13}] [expr {$track(enb) + 0.16}]
gatetotrack $xg enb
set xd [stripex xmdelayreset 0]
via 1 $xd $yN
seg metal2 0.38 $xd $yN [expr {$xd - 1.2}] $yN
seg metal2 0.38 [expr {$xd - 1.2}] $yN [expr {$xd - 1.2}] $track(delay)
via 2 [expr {$xd - 1.2}] $track(delay)
supplyties "" xmdelayreset

# one well for the PMOS row, which all sit at vdd
proc rowwell {insts} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach inst $insts {
        foreach r [rects $inst nwell] {
            lassign $r a b c d
            set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
            set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
        }
    }
    rect nwell $x1 $y1 $x2 $y2
}

# bias transmission gate across the tail resistor
place xmbypassp pfet_01v8 $c8 $yP "" w 4 l 0.15 nf 1 guard 1 viagr 100
mos xmbypassp left 0 0
place xmbypassn nfet_01v8 $c8 $yN "" w 2 l 0.15 nf 1 guard 1 viagr 100
mos xmbypassn left 0 0
set pb [lindex $geo(xmbypassp,bars) 1]
set xg [expr {([lindex $pb 0] + [lindex $pb 2]) / 2.0}]
rect metal1 [expr {$xg - 0.13}] [expr {$track(bypassb) - 0.16}] [expr {$xg + 0.13}] [lindex $pb 3]
gatetotrack $xg bypassb
set nt [lindex $geo(xmbypassn,bars) 0]
rect metal1 [expr {$xg - 0.13}] [lindex $nt 1] [expr {$xg + 0.13}] [expr {$track(bypass) + 0.16}]
gatetotrack $xg bypass
drainjoin xmbypassp xmbypassn ibias 0.3 0.4
set xp [stripex xmbypassp 1]; set xn [stripex xmbypassn 1]; set xr [expr {$xp + 1.2}]
set ya [expr {$yP - 0.4}]; set yb [expr {$yN - 0.3}]
via 1 $xp $ya; via 1 $xn $yb
path metal2 0.38 $xp $ya $xr $ya $xr $yb $xn $yb
via 2 $xr $track(gtail)
railtie xmbypassp 1 $yvddrail
railtie xmbypassn -1 $yvssrail

# tail resistor: ibias at the bottom, gtail at the top
set xrt [expr {$c8 + 4.4}]
place xrtail res_xhigh_po_0p35 $xrt 48.0 "" l 13.5 guard 1
set ends [lsort -real -index 1 [rects xrtail xpolycontact]]
set yb [expr {[lindex [lindex $ends 0] 3] - 0.3}]
set yt [expr {[lindex [lindex $ends end] 1] + 0.3}]
via 1 $xrt $yb; seg metal2 0.38 $xrt $yb $xrt $track(ibias); via 2 $xrt $track(ibias)
via 1 $xrt $yt; via 2 $xrt $yt
m3 $xrt $yt $ybotbar; via 3 $xrt $ybotbar

# mirror diode
set xdi [expr {$xrt + 4.6}]
place xmdiode pfet_01v8 $xdi $yP "" w 1.5 l 0.25 nf 2 guard 1 viagr 100
mos xmdiode left 1
set dstrap $geo(xmdiode,drain)
set xd [expr {[lindex $dstrap 0] + 0.25}]
seg metal2 0.38 $xd [mid $dstrap] $xd $track(ibias); via 2 $xd $track(ibias)
foreach bar $geo(xmdiode,bars) {
    lassign $bar a b c d side
    set xb [expr {($a + $c) / 2.0}]
    set yb [lindex [gatevia xmdiode $xb $side 2] 0]
    set xv [expr {[lindex $dstrap 2] - 0.25}]
    strapvia $dstrap $xv
    path metal3 0.5 $xb $yb $xv $yb $xv [mid $dstrap]
}
set sstrap $geo(xmdiode,source)
set tap [lindex [lsort -real -index 0 [rects xmdiode nsubdiffcont]] end]
set xt [expr {([lindex $tap 0] + [lindex $tap 2]) / 2.0}]
rect metal2 [lindex $sstrap 0] [lindex $sstrap 1] $xt [lindex $sstrap 3]
seg metal2 0.38 $xt [mid $sstrap] $xt $yvddrail
railtie xmdiode 1 $yvddrail

# tail switch-off: pulls gtail to vdd while en is low
set xe [expr {$xdi + 10.5}]
place xmenoff pfet_01v8 $xe $yP "" w 4 l 0.15 nf 16 guard 1 viagr 100
mos xmenoff left 1
set dstrap $geo(xmenoff,drain)
foreach xd [list [expr {[lindex $dstrap 0] + 0.4}] [expr {[lindex $dstrap 2] - 0.4}]] {
    seg metal2 0.38 $xd [mid $dstrap] $xd $track(gtail); via 2 $xd $track(gtail)
}
set sstrap $geo(xmenoff,source)
foreach xs [list [expr {[lindex $sstrap 0] + 0.4}] [expr {[lindex $sstrap 2] - 0.4}]] {
    seg metal2 0.38 $xs [mid $sstrap] $xs $yvddrail
}
railtie xmenoff 1 $yvddrail
set ys [gatevia xmenoff $xe]
m3 $xe [lindex $ys 0] $track(en)

rowwell {xmeninvp xmenbufp xmdelinvp xmnandp1 xmnandp2 xmbypinvp xmbypassp}

# tracks, rails and the pins on the left edge
set xright [expr {$xe + 6.0}]
foreach net {en bypassb gtail ibias enb enbuf delayb delay bypass} {
    set x1 [expr {$c1 - 1.5}]
    if {$net eq "en" || $net eq "ibias"} { set x1 -$Xedge }
    seg metal3 0.5 $x1 $track($net) $xright $track($net)
}
seg metal2 0.38 [expr {$c1 - 1.2}] $yvddrail $xright $yvddrail
seg metal2 0.38 -110.0 $yvssrail [expr {$c8 + 1.6}] $yvssrail
via 2 -110.0 $yvssrail; via 3 -110.0 $yvssrail; via 4 -110.0 $yvssrail
via 2 $xright $yvddrail; m3 $xright $yvddrail 70.0; via 3 $xright 70.0
seg metal4 1.0 $xright 70.0 -22.0 70.0

# gtail up to the filter capacitor, enbuf and delay over to the delay network
set xg [expr {$xright + 1.5}]
seg metal3 0.5 $xright $track(gtail) $xg $track(gtail)
via 2 $xg $track(gtail)
seg metal2 0.38 $xg $track(gtail) $xg $ybotbar
via 2 $xg $ybotbar; via 3 $xg $ybotbar

# enbuf and delay cross over to the delay network above the tail capacitors
set xenb [expr {$xright + 2.5}]
set xdel [expr {$xright + 3.5}]
seg metal3 0.5 $xright $track(enbuf) $xenb $track(enbuf)
seg metal3 0.5 $xright $track(delay) $xdel $track(delay)
via 2 $xenb $track(enbuf); seg metal2 0.38 $xenb $track(enbuf) $xenb 64.0; via 2 $xenb 64.0
via 2 $xdel $track(delay); seg metal2 0.38 $xdel $track(delay) $xdel 65.5; via 2 $xdel 65.5

# DELAY NETWORK
# Four 16 um segments in series and a 2 x 2 array of 22.5 um units.
set xseg {44.0 47.0 50.0 53.0}
set i 0
foreach x $xseg {
    place xrdelay$i res_xhigh_po_0p35 $x 40.0 "" l 16 guard 1
    set ends [lsort -real -index 1 [rects xrdelay$i xpolycontact]]
    set bottom($i) [expr {[lindex [lindex $ends 0] 3] - 0.5}]
    set top($i) [expr {[lindex [lindex $ends end] 1] + 0.5}]
    incr i
}
foreach a {0 1 2} b {1 2 3} end {top bottom top} {
    set y [set ${end}($a)]
    rect metal1 [lindex $xseg $a] [expr {$y - 0.2}] [lindex $xseg $b] [expr {$y + 0.2}]
}
set x [lindex $xseg 0]
via 1 $x $bottom(0); via 2 $x $bottom(0)
m3 $x $bottom(0) 64.0
seg metal3 0.5 $xenb 64.0 $x 64.0
set x [lindex $xseg 3]
set xd [expr {$x + 2.0}]
via 1 $x $bottom(3); seg metal2 0.38 $x $bottom(3) $xd $bottom(3); via 2 $xd $bottom(3)
seg metal3 0.5 $xdel 65.5 $xd 65.5
m3 $xd 26.4 65.5

place xcdelay cap_mim_m3_1 86.0 51.5 "" w 22.5 l 22.5 nx 2 ny 2
set dbig {}
foreach r [rects xcdelay metal3] {
    lassign $r a b c d
    if {$c - $a > 20 && $d - $b > 20} { lappend dbig $r }
}
set dbottom 1e9; set dleft 1e9; set dright -1e9
foreach r $dbig {
    lassign $r a b c d
    set dbottom [expr {min($dbottom, $b)}]
    set dleft [expr {min($dleft, $a)}]; set dright [expr {max($dright, $c)}]
    if {$c < 100} { rect metal3 [expr {$c - 0.1}] [expr {$b + 2.0}] [expr {$c + 3.0}] [expr {$b + 3.0}]; rect metal3 [expr {$c - 0.1}] [expr {$d - 3.0}] [expr {$c + 3.0}] [expr {$d - 2.0}] }
}
set ydbar [expr {$dbottom - 1.9}]
foreach r [rects xcdelay mimcapcontact] {
    lassign $r a b c d
    set xc [expr {($a + $c) / 2.0}]
    if {($b + $d) / 2.0 < 51.5} { rect metal4 [expr {$xc - 1.0}] $ydbar [expr {$xc + 1.0}] $b }
}
seg metal4 0.8 $xd $ydbar $dright $ydbar
via 3 $xd $ydbar
set xj [expr {$dright - 2.0}]
m3 $xj $Yv $dbottom; via 3 $xj $Yv

# BANK CONTROL INVERTERS
# Below the control buses, each input and output rises to its bus on metal3.
set yP -43.0
set yN -50.0
set yvddrail -40.0
set yvssrail -52.0
set inverters {}
foreach bit {0 1 2 3} {
    set x [expr {8.0 + 3.2 * $bit}]
    pair $x xmbinv${bit}p 2 xmbinv${bit}n 1
    lappend inverters xmbinv${bit}p
    set xg [gatejoin xmbinv${bit}p xmbinv${bit}n]
    via 1 $xg -47.2; via 2 $xg -47.2
    m3 $xg -47.2 $Ybus(b$bit); via 3 $xg $Ybus(b$bit)
    set track(out) -46.4
    drainjoin xmbinv${bit}p xmbinv${bit}n out
    set xo [expr {[stripex xmbinv${bit}p 0] - 1.2}]
    m3 $xo -46.4 $Ybus(b${bit}b); via 3 $xo $Ybus(b${bit}b)
    supplyties xmbinv${bit}p xmbinv${bit}n
}
rowwell $inverters
seg metal2 0.38 5.0 $yvddrail 31.0 $yvddrail
via 2 31.0 $yvddrail; m3 31.0 $yvddrail -0.5; via 3 31.0 -0.5
seg metal2 0.38 5.0 $yvssrail 32.0 $yvssrail
via 2 5.2 $yvssrail; via 3 5.2 $yvssrail; via 4 5.2 $yvssrail

# COMMON-MODE REPLICA
# Above the one-shot. vvar runs down the left edge on metal2 to its control bus.
set yr 56.0
place xmrepp pfet_01v8 -104.0 $yr "" w 3 l 0.25 nf 2 guard 1 viagr 100
mos xmrepp
place xrvoff res_xhigh_po_1p41 -99.0 $yr "" l 1.47 guard 1
place xmrepn nfet_01v8_lvt -94.0 $yr "" w 3.84 l 0.15 nf 2 guard 1 viagr 100
mos xmrepn
mimcap xcvvar -67.5 61.0 h 10

# PMOS: source to the supply rail, gate up to the filter capacitor's gtail bar
set sstrap $geo(xmrepp,source)
set xs [expr {[lindex [bbox xmrepp] 0] + 0.3}]
rect metal2 [expr {$xs - 0.19}] [lindex $sstrap 1] [lindex $sstrap 2] [lindex $sstrap 3]
seg metal2 0.38 $xs [mid $sstrap] $xs 49.0
railtie xmrepp -1 49.0
set vias {}
foreach bar $geo(xmrepp,bars) {
    lassign $bar a b c d side
    set xb [expr {($a + $c) / 2.0}]
    lappend vias [list $xb [lindex [gatevia xmrepp $xb $side] 0]]
}
lassign [lindex $vias 0] xt yt
lassign [lindex $vias 1] xb yb
set xgl [expr {[lindex [bbox xmrepp] 0] - 0.8}]
path metal3 0.5 $xb $yb $xgl $yb $xgl $yt $xt $yt
m3 $xt $yt $ybotbar; via 3 $xt $ybotbar

# vvar: drain, offset resistor top, capacitor top plate and the edge line
set dstrap $geo(xmrepp,drain)
set ends [lsort -real -index 1 [rects xrvoff xpolycontact]]
set ytop [expr {[lindex [lindex $ends end] 1] + 0.3}]
set ybot [expr {[lindex [lindex $ends 0] 3] - 0.3}]
set yd [mid $dstrap]
set xvvar -112.2
path metal2 0.38 $xvvar $yd [lindex $dstrap 2] $yd
path metal2 0.38 [lindex $dstrap 2] $yd -99.0 $yd -99.0 $ytop
via 1 -99.0 $ytop; via 2 -99.0 $ytop; via 3 -99.0 $ytop
lassign [plate xcvvar] a b c d
path metal4 0.6 -99.0 $ytop -99.0 68.0 [expr {$a + 1.0}] 68.0 [expr {$a + 1.0}] [expr {$d - 0.5}]
seg metal2 0.38 $xvvar $yd $xvvar $Ybus(vvar)
via 2 $xvvar $Ybus(vvar); via 3 $xvvar $Ybus(vvar)

# vcm: offset resistor bottom, diode-connected NMOS (middle stripe and gates)
set vstrap $geo(xmrepn,source)
via 1 -99.0 $ybot
path metal2 0.38 -99.0 $ybot [lindex $vstrap 0] $ybot
set xn [expr {([lindex $vstrap 0] + [lindex $vstrap 2]) / 2.0}]
seg metal2 0.38 [lindex $vstrap 0] $ybot [lindex $vstrap 0] [mid $vstrap]
foreach bar $geo(xmrepn,bars) {
    lassign $bar a b c d side
    set xb [expr {($a + $c) / 2.0}]
    set y [lindex [gatevia xmrepn $xb $side] 0]
    strapvia $vstrap $xb
    m3 $xb $y [mid $vstrap]
}
tietap xmrepn -0.6
pin vcm metal2 -99.19 [expr {$ybot - 0.19}] -98.81 [expr {$ybot + 0.19}]

# capacitor bottom plate to the replica's grounded outer stripes
set gstrap $geo(xmrepn,drain)
set xg [expr {[lindex [bbox xmrepn] 2] + 0.6}]
rect metal2 [lindex $gstrap 2] [lindex $gstrap 1] $xg [lindex $gstrap 3]
strapvia $gstrap $xg; via 3 $xg [mid $gstrap]
set strip [lindex [rects xcvvar via3] 0]
seg metal4 0.6 $xg [mid $gstrap] [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}] [mid $gstrap]
path metal4 0.6 $xg [mid $gstrap] $xg 52.5 -108.0 52.5 -108.0 $Yv

# SUPPLIES
# vdd on metal5 over both cores and across the top, where it also takes the
# filter capacitor's bottom plates. vss joins its two metal4 rails on metal5.
set ytop [expr {$arrtop + 3.5}]
foreach sx {-1 1} {
    set x [expr {$sx * 22.0}]
    rect metal5 [expr {$x - 1.6}] [expr {-$Yv - 0.8}] [expr {$x + 1.6}] $ytop
    set x [expr {$sx * 31.0}]
    rect metal5 [expr {$x - 1.6}] [expr {-$Yv - 0.8}] [expr {$x + 1.6}] [expr {$Yv + 0.8}]
    via 4 $x $Yv; via 4 $x -$Yv
}
via 4 -22.0 70.0

# ground rails of the pair sources between the PMOS and NMOS rows, with cut arrays
# to the metal5 straps; the bank's pull-down bar joins them beside each core
foreach sy {-1 1} {
    rect metal4 -32.39 [expr {$sy * 10.0}] 32.39 [expr {$sy * 12.0}]
    foreach sx {-1 1} {
        rect metal4 [expr {$sx * 29.61}] [expr {$sy * 8.01}] [expr {$sx * 32.39}] [expr {$sy * 13.99}]
        rect via4 [expr {$sx * 29.61}] [expr {$sy * 8.01}] [expr {$sx * 32.39}] [expr {$sy * 13.99}]
    }
}
foreach sx {-1 1} {
    rect metal4 [expr {$sx * 32.0}] -0.5 [expr {$sx * 33.5}] 10.5
}
seg metal5 1.6 -$Xedge $ytop $Xedge $ytop
foreach r $big {
    lassign $r a b c d
    if {$b > $Yarr} {
        set x [expr {$a + 1.5}]
        rect metal3 [expr {$x - 0.5}] [expr {$d - 0.5}] [expr {$x + 0.5}] [expr {$ytop + 0.3}]
        via 3 $x $ytop; via 4 $x $ytop
    }
}

# DIGITAL GROUND
# The one-shot's and the bank inverters' ground returns run on a metal5 strap of
# their own, which joins the core's ground only beside the vss pin. A dummy strap
# mirrors it over core B.
set Xdig 26.5
path metal5 1.6 -110.0 31.55 -$Xdig 31.55 -$Xdig -52.0 5.2 -52.0
rect metal5 -29.4 -1.0 [expr {-$Xdig}] 1.0
rect metal5 [expr {$Xdig - 0.8}] -25.3 [expr {$Xdig + 0.8}] 25.3
rect metal5 $Xdig -1.0 29.4 1.0

# SUBSTRATE RINGS
# A p-tap ring around each core and one around every device of the block, each on
# local interconnect and tied to the ground rails.
proc tapring {xa ya xb yb} {
    set x1 [expr {min($xa, $xb)}]; set x2 [expr {max($xa, $xb)}]
    set y1 [expr {min($ya, $yb)}]; set y2 [expr {max($ya, $yb)}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect psubdiff $a $b $c $d
        rect locali $a $b $c $d
        set horizontal [expr {$c - $a > $d - $b}]
        if {$horizontal} {
            rect psubdiffcont [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        } else {
            rect psubdiffcont [expr {$a + 0.12}] [expr {$b + 0.72}] [expr {$c - 0.12}] [expr {$d - 0.72}]
        }
    }
}

# li to metal4 at a point of a ring
proc ringtie {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via 1 $x $y; via 2 $x $y; via 3 $x $y
}

foreach sx {-1 1} {
    tapring [expr {$sx * 33.0}] -18.1 [expr {$sx * 12.1}] 18.1
    foreach sy {-1 1} {
        ringtie [expr {$sx * 32.7}] [expr {$sy * 11.0}]
        rect metal4 [expr {$sx * 32.95}] [expr {$sy * 10.3}] [expr {$sx * 32.3}] [expr {$sy * 11.25}]
    }
}
tapring -111.2 -52.6 111.2 61.1
foreach sx {-1 1} {
    foreach sy {-1 1} { ringtie [expr {$sx * 110.9}] [expr {$sy * $Yv}] }
}

# PINS
# The coil ports on metal5 at the cell's side edges, the rest on their own metal.
# Each port lead is a 2 um metal5 strap over its bus from beside the core to the
# pin, with a via4 row along its whole length.
foreach sx {-1 1} up {p1 p2} down {p3 p4} {
    set xo [expr {$sx * $Xedge}]
    set xi [expr {$sx * ($Xedge - 2.4)}]
    foreach sy {1 -1} {
        rect metal5 [expr {$sx * 34.2}] [expr {$sy * ($Yp - 1.0)}] $xo [expr {$sy * ($Yp + 1.0)}]
        rect via4 [expr {$sx * 34.4}] [expr {$sy * ($Yp - 0.59)}] [expr {$sx * ($Xedge - 0.2)}] [expr {$sy * ($Yp + 0.59)}]
    }
    pin $up metal5 $xo [expr {$Yp - 1.2}] $xi [expr {$Yp + 1.2}]
    pin $down metal5 $xo [expr {-$Yp - 1.2}] $xi [expr {-$Yp + 1.2}]
}
pin vdd metal5 -1.0 [expr {$ytop - 0.8}] 1.0 [expr {$ytop + 0.8}]
pin vss metal5 -31.8 -1.0 -30.2 1.0
foreach net {vctrl b0 b1 b2 b3 mode_h mode_l} {
    set x [expr {-$Xedge + 1.0}]
    pin $net metal4 $x [expr {$Ybus($net) - 0.3}] [expr {$x + 1.5}] [expr {$Ybus($net) + 0.3}]
}
foreach net {en ibias} {
    pin $net metal3 -$Xedge [expr {$track($net) - 0.25}] [expr {-$Xedge + 1.0}] [expr {$track($net) + 0.25}]
}

# names of the inner nets that the benches probe
netlabel tail_a metal3 -26.8 15.0
netlabel tail_b metal3 26.8 15.0
netlabel gtail metal4 0.0 50.0
netlabel delay metal3 55.0 45.0
foreach net {enb enbuf delayb bypass bypassb} { netlabel $net metal3 -100.0 $track($net) }
foreach net {b0b b1b b2b b3b vvar} { netlabel $net metal4 -100.0 $Ybus($net) }

# OUTPUT
if {![info exists ::drawonly]} {
    select top cell
    gds write [file join $out vco_core.gds]
    quit -noprompt
}
