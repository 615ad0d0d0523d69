# ----------------------------------------------------------------------------
# core.tcl  Magic layout of core: OTA, CMFB and capacitor array
# ----------------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Writes build/layout/core.gds and the .mag views beside it, each time from nothing.

set out build/layout
file delete -force $out
file mkdir $out
set root [pwd]

snap internal
cellname create core
load core
box values 0 0 0 0

# ---------------------------------------------------------------- helpers
# Coordinates are in um, on the 5 nm grid.
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc setbox {x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Manhattan path of width w through the points, ends extended by w/2
proc wire {layer w args} {
    set h [expr {$w / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
                    [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# One via with the kit's surrounds, centred on x y
proc via {kind x y} {
    switch $kind {
        mcon { set s 0.17 }
        via1 { set s 0.26 }
        via2 { set s 0.28 }
        via3 { set s 0.32 }
    }
    set h [expr {$s / 2.0}]
    setbox [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    switch $kind {
        mcon { sky130::mcon_draw }
        via1 { sky130::via1_draw }
        via2 { sky130::via2_draw }
        via3 { sky130::via3_draw }
    }
}

# Via stack between two metals (1 to 4), with pads on the metals between
# so that each meets its minimum area
proc stack {x y from to} {
    set names {- via1 via2 via3}
    for {set m $from} {$m < $to} {incr m} {
        via [lindex $names $m] $x $y
        if {$m > $from} {
            rect m$m [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
        }
    }
}

# Via1 with its wider enclosure above and below, for the close stripes of
# a short-channel device
proc via1v {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    setbox [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint m1
    paint m2
}

proc tag {name layer x y} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.5 0 0 0 c $layer
}

# Rectangles of one layer in a generated cell's .mag, in um
proc magrects {file layer} {
    set f [open $file]
    set cur ""
    set rects {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> cur]} continue
        if {$cur eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend rects [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $f
    return $rects
}

# ---------------------------------------------------------------- devices
# A kit transistor from the kit's generator, centred on x y, with its guard ring
# in metal1 on top and bottom (the sides are li). Records in D(inst,...) (global um):
#   x y, bbox, stripes {x y1 y2} left to right (even index = drain), top and
#   bottom gate pads, ring bars. w is the finger width, as the generator takes it.
proc mos {inst model w l nf x y} {
    global D out root
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf guard 1 topc 1 botc 1 viagb 100 viagt 100]
    cd $out
    writeall force $cell
    cd $root
    set mag $out/$cell.mag
    set x [g $x]
    set y [g $y]
    setbox $x $y $x $y
    getcell $cell child 0 0
    identify $inst
    set D($inst,x) $x
    set D($inst,y) $y
    set f [open $mag]; set text [read $f]; close $f
    regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $text -> a b c d
    set D($inst,bbox) [list [expr {$x + $a*0.005}] [expr {$y + $b*0.005}] \
                            [expr {$x + $c*0.005}] [expr {$y + $d*0.005}]]
    if {[string match p* $model]} { set dc pdiffc; set tc nsubdiffcont } \
    else                         { set dc ndiffc; set tc psubdiffcont }
    set st {}
    foreach r [lsort -real -index 0 [magrects $mag $dc]] {
        lassign $r x1 y1 x2 y2
        lappend st [list [expr {$x + ($x1 + $x2)/2.0}] [expr {$y + $y1}] [expr {$y + $y2}]]
    }
    set D($inst,stripes) $st
    set top {}
    set bot {}
    foreach r [lsort -real -index 0 [magrects $mag polycont]] {
        lassign $r x1 y1 x2 y2
        set p [list [expr {$x + $x1 - 0.06}] [expr {$y + $y1 - 0.03}] \
                    [expr {$x + $x2 + 0.06}] [expr {$y + $y2 + 0.03}]]
        if {$y1 > 0} { lappend top $p } else { lappend bot $p }
    }
    set D($inst,gtop) $top
    set D($inst,gbot) $bot
    set ring [magrects $mag $tc]
    set D($inst,ringb) [expr {$y + [lindex [lsort -real -index 1 $ring] 0 1] + 0.085}]
    set D($inst,ringt) [expr {$y + [lindex [lsort -real -index 3 $ring] end 3] - 0.085}]
    set D($inst,ringl) [expr {$x + [lindex [lsort -real -index 0 $ring] 0 0] + 0.085}]
    set D($inst,ringr) [expr {$x + [lindex [lsort -real -index 2 $ring] end 2] - 0.085}]
}

# x of stripe i, and the list of drain (even) or source (odd) stripe x
proc sx {inst i} { global D; return [lindex $D($inst,stripes) $i 0] }
proc side {inst which} {
    global D
    set xs {}
    set i 0
    foreach s $D($inst,stripes) {
        if {($which eq "d") == ($i % 2 == 0)} { lappend xs [lindex $s 0] }
        incr i
    }
    return $xs
}

# Metal2 strap over the drain (d) or source (s) stripes, via1 on each, at
# height frac of the finger (-0.5 .. 0.5); returns the strap's y. The strap
# may run on to x ext (a ring side, say).
proc strap {inst which frac {ext ""}} {
    global D
    lassign [lindex $D($inst,stripes) 0] sx0 y1 y2
    set y [g [expr {($y1 + $y2)/2.0 + $frac * ($y2 - $y1)}]]
    set xs [side $inst $which]
    foreach xv $xs { via via1 $xv $y }
    set a [lindex $xs 0]
    set b [lindex $xs end]
    if {$ext ne ""} {
        set a [expr {min($a, $ext)}]
        set b [expr {max($b, $ext)}]
        via mcon $ext $y
        via via1 $ext $y
    }
    wire m2 0.36 $a $y $b $y
    return $y
}

# Metal1 bar joining the gate pads on top (t) or bottom (b); returns its y
proc gatebar {inst which} {
    global D
    set pads [expr {$which eq "b" ? $D($inst,gbot) : $D($inst,gtop)}]
    lassign [lindex $pads 0] x1 y1 x2 y2
    set xe [lindex $pads end 2]
    rect m1 $x1 $y1 $xe $y2
    return [expr {($y1 + $y2)/2.0}]
}

# Gate access: bar, via1 at its left (l) or right (r) end, metal2 out to xo
proc gate {inst which end xo} {
    global D
    set y [gatebar $inst $which]
    set pads [expr {$which eq "b" ? $D($inst,gbot) : $D($inst,gtop)}]
    if {$end eq "l"} { set xv [expr {[lindex $pads 0 0] + 0.13}] } \
    else             { set xv [expr {[lindex $pads end 2] - 0.13}] }
    via via1 $xv $y
    wire m2 0.3 $xv $y $xo $y
    return $y
}

# ---------------------------------------------------------------- capacitor array
# C1, C2, C3 of both sides, four unit MIMs each, in a 6 x 4 common-centroid
# block with a ring of dummy units (8 x 6 in all). Each capacitor has one unit
# in every row and its column centroid in the middle, and its p and n units
# sit side by side. Rows are read bottom to top.
#   A = C1p (b/a)  a = C1n  B = C2p (d/c)  b = C2n  C = C3p (e/f)  c = C3n
set cap_rows {
    {A a B b C c}
    {c C b B a A}
    {A a B b C c}
    {c C b B a A}
}
array set cap_top {A bp a bn B dp b dn C ep c en}
array set cap_bot {A ap a an B cp b cn C fp c fn}

# Routing channels lie between the rows. The one above a row carries that
# row's top plates (capm to metal4 stub, via3 to a metal3 track) in its lower
# half, and the next row's bottom plates (metal3 stub, via2 to a metal2 track)
# in its upper half. Metal3 tracks keep 1.34 um from every capm (capm.11).
# The tracks run out to a metal4 trunk per net, p side left, n side right.
set top_order {bp bn dp dn ep en}
set bot_order {ap an cp cn fp fn}
set cap_pitch_x 15.5
set cap_pitch_y 25.0

proc caparray {x0 y0} {
    global out root D cap_rows cap_top cap_bot top_order bot_order cap_pitch_x cap_pitch_y
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 12.35 l 12.35]
    cd $out
    writeall force $cell
    cd $root
    set mag $out/$cell.mag
    # capm and the met3 plate relative to the unit's origin
    set cx1 1e9; set cy1 1e9; set cx2 -1e9; set cy2 -1e9
    foreach r [magrects $mag mimcap] {
        lassign $r a b c d
        set cx1 [expr {min($cx1,$a)}]; set cy1 [expr {min($cy1,$b)}]
        set cx2 [expr {max($cx2,$c)}]; set cy2 [expr {max($cy2,$d)}]
    }
    set mx2 -1e9
    foreach r [magrects $mag metal3] { set mx2 [expr {max($mx2,[lindex $r 2])}] }
    set cw [expr {$cx2 - $cx1}]
    set ch [expr {$cy2 - $cy1}]

    # capm lower-left of column i, row j (0..7, 0..5)
    set ncol 8
    set nrow 6
    for {set j 0} {$j < $nrow} {incr j} {
        for {set i 0} {$i < $ncol} {incr i} {
            set lx [expr {$x0 + $i * $cap_pitch_x}]
            set ly [expr {$y0 + $j * $cap_pitch_y}]
            setbox [expr {$lx - $cx1}] [expr {$ly - $cy1}] [expr {$lx - $cx1}] [expr {$ly - $cy1}]
            getcell $cell child 0 0
            identify cu_${i}_${j}
        }
    }
    set xl [expr {$x0 - 0.2}]
    set xr [expr {$x0 + ($ncol - 1) * $cap_pitch_x + $mx2 - $cx1}]
    set yb [expr {$y0 - 0.2}]
    set yt [expr {$y0 + ($nrow - 1) * $cap_pitch_y + $ch + 0.2}]

    # trunks: vss next to the array, then one per net
    set vl [expr {$xl - 2.0}]
    set vr [expr {$xr + 2.0}]
    wire m4 2.0 $vl $yb $vl $yt
    wire m4 2.0 $vr $yb $vr $yt
    set k 0
    foreach n {a b c d e f} {
        set D(trunk,${n}p) [expr {$xl - 4.5 - 2.0 * $k}]
        set D(trunk,${n}n) [expr {$xr + 4.5 + 2.0 * $k}]
        incr k
    }
    set tb [expr {$y0 + $ch + 1.0}]
    set tt [expr {$y0 + ($nrow - 2) * $cap_pitch_y + $ch + 12.0}]
    foreach n {ap bp cp dp ep fp an bn cn dn en fn} {
        wire m4 1.0 $D(trunk,$n) [expr {$tb - 6.0}] $D(trunk,$n) $tt
    }
    set D(cap,vl) $vl
    set D(cap,vr) $vr
    set D(cap,yb) $yb
    set D(cap,yt) $yt
    set D(cap,tb) [expr {$tb - 6.0}]

    # dummies: both plates joined in metal4, tied to the vss trunks
    for {set j 0} {$j < $nrow} {incr j} {
        for {set i 0} {$i < $ncol} {incr i} {
            if {$j > 0 && $j < $nrow - 1 && $i > 0 && $i < $ncol - 1} continue
            set lx [expr {$x0 + $i * $cap_pitch_x}]
            set ly [expr {$y0 + $j * $cap_pitch_y}]
            rect m4 [expr {$lx + 0.2}] [expr {$ly + 0.2}] \
                    [expr {$lx + $mx2 - $cx1 - 0.02}] [expr {$ly + $ch - 0.2}]
        }
        set ly [expr {$y0 + $j * $cap_pitch_y + $ch / 2.0}]
        if {$j == 0 || $j == $nrow - 1} {
            rect m4 $vl [expr {$ly - 2.0}] $vr [expr {$ly + 2.0}]
        } else {
            rect m4 $vl [expr {$ly - 2.0}] [expr {$x0 + 2.0}] [expr {$ly + 2.0}]
            rect m4 [expr {$x0 + ($ncol - 1) * $cap_pitch_x + 2.0}] [expr {$ly - 2.0}] $vr [expr {$ly + 2.0}]
        }
    }

    # signal units: stubs and tracks
    for {set j 1} {$j < $nrow - 1} {incr j} {
        set row [lindex $cap_rows [expr {$j - 1}]]
        set ctop [expr {$y0 + $j * $cap_pitch_y + $ch}]
        set cbot [expr {$y0 + $j * $cap_pitch_y}]
        for {set i 1} {$i < $ncol - 1} {incr i} {
            set u [lindex $row [expr {$i - 1}]]
            set mid [expr {$x0 + $i * $cap_pitch_x + $cw / 2.0}]
            # top plate: up into the channel above
            set n $cap_top($u)
            set yt [expr {$ctop + 1.64 + 1.0 * [lsearch $top_order $n]}]
            set xs [expr {$mid - 3.0}]
            wire m4 0.5 $xs [expr {$ctop - 0.5}] $xs $yt
            via via3 $xs $yt
            set xe $D(trunk,$n)
            wire m3 0.4 $xs $yt $xe $yt
            via via3 $xe $yt
            # bottom plate: down into the channel below
            set n $cap_bot($u)
            set yb [expr {$cbot - 12.65 + 7.5 + 0.8 * [lsearch $bot_order $n]}]
            set xs [expr {$mid + 2.0}]
            wire m3 0.5 $xs [expr {$cbot - 0.1}] $xs $yb
            via via2 $xs $yb
            set xe $D(trunk,$n)
            wire m2 0.3 $xs $yb $xe $yb
            stack $xe $yb 2 4
        }
    }
}

# ---------------------------------------------------------------- OTA
# Two columns. Column A holds the output branches as matched pairs side by
# side, p side left: PMOS sources M3|M4 on top, PMOS cascodes M5|M6, NMOS
# cascodes M7|M8, sinks M9|M10 at the bottom. Column B holds the input
# cascodes M1C|M2C, the input pair as a cross-coupled quad (M1a M2a over
# M2b M1b) and the tail M0. Straps are metal2, risers metal3, runs metal4;
# supplies join the guard rings in metal1.
proc ota {xa xb} {
    global D

    # column A
    set ys [expr {4.82 / 2.0}]
    mos M9  nfet_01v8 3.25 2 6 [expr {$xa - 8.19}] $ys
    mos M10 nfet_01v8 3.25 2 6 [expr {$xa + 8.19}] $ys
    set y7 [expr {4.82 + 3.0 + 5.57 / 2.0}]
    mos M7  nfet_01v8 4 1 3 [expr {$xa - 3.255}] $y7
    mos M8  nfet_01v8 4 1 3 [expr {$xa + 3.255}] $y7
    set y5 [expr {4.82 + 3.0 + 5.57 + 3.0 + 13.66 / 2.0}]
    mos M5  pfet_01v8 12 1 3 [expr {$xa - 3.255}] $y5
    mos M6  pfet_01v8 12 1 3 [expr {$xa + 3.255}] $y5
    set y3 [expr {$y5 + 13.66 + 3.0}]
    mos M3  pfet_01v8 12 3 6 [expr {$xa - 11.19}] $y3
    mos M4  pfet_01v8 12 3 6 [expr {$xa + 11.19}] $y3
    # one well under each PMOS pair
    foreach {a b} {M5 M6 M3 M4} {
        lassign $D($a,bbox) x1 y1
        lassign $D($b,bbox) - - x2 y2
        rect nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
    }

    # column B
    set q1 [expr {4.82 + 3.0 + 7.57 / 2.0}]
    set q2 [expr {$q1 + 7.57 + 1.0}]
    set yc [expr {$q2 + 7.57 + 3.0}]
    mos M0  nfet_01v8 3.25 2 12 $xb $ys
    set ql [expr {$xb - 3.0}]
    set qr [expr {$xb + 3.0}]
    mos M2b nfet_01v8_lvt 6 1 2 $ql $q1
    mos M1b nfet_01v8_lvt 6 1 2 $qr $q1
    mos M1a nfet_01v8_lvt 6 1 2 $ql $q2
    mos M2a nfet_01v8_lvt 6 1 2 $qr $q2
    mos M1C nfet_01v8 6 0.5 2 [expr {$xb - 2.0}] $yc
    mos M2C nfet_01v8 6 0.5 2 [expr {$xb + 2.0}] $yc

    # straps: drain above the middle of the finger, source below
    foreach m {M3 M4 M5 M6 M7 M8 M9 M10 M0 M1a M1b M2a M2b M1C M2C} {
        set D($m,yd) [strap $m d 0.25]
    }
    foreach m {M5 M6 M7 M8 M1a M1b M2a M2b M1C M2C} {
        set D($m,ys) [strap $m s -0.25]
    }
    set D(M3,ys)  [strap M3  s -0.25 $D(M3,ringl)]
    set D(M4,ys)  [strap M4  s -0.25 $D(M4,ringr)]
    set D(M9,ys)  [strap M9  s -0.25 $D(M9,ringl)]
    set D(M10,ys) [strap M10 s -0.25 $D(M10,ringr)]
    set D(M0,ys)  [strap M0  s -0.25 $D(M0,ringl)]

    # folding nodes, outputs and cascode sources: one riser each
    set xfp [expr {$D(M5,x) + 1.2}]
    set xyp [expr {$D(M5,x) - 1.2}]
    set xfn [expr {$D(M6,x) + 1.2}]
    set xyn [expr {$D(M6,x) - 1.2}]
    foreach {x a b} [list $xfp M3 M5 $xfn M4 M6] {
        via via2 $x $D($a,yd)
        via via2 $x $D($b,ys)
        wire m3 0.4 $x $D($a,yd) $x $D($b,ys)
    }
    foreach {x a b} [list $xyp M5 M7 $xyn M6 M8] {
        via via2 $x $D($a,yd)
        via via2 $x $D($b,yd)
        wire m3 0.4 $x $D($a,yd) $x $D($b,yd)
    }
    foreach {a b} {M7 M9 M8 M10} {
        set x [expr {$D($a,x) + 1.2}]
        via via2 $x $D($a,ys)
        via via2 $x $D($b,yd)
        wire m3 0.4 $x $D($a,ys) $x $D($b,yd)
    }
    set D(yp,x) $xyp
    set D(yn,x) $xyn
    set D(yp,y) [expr {($D(M5,yd) + $D(M7,yd)) / 2.0}]

    # gates of the pairs joined in metal2 between the inner ends of the bars
    foreach {a b net} {M3 M4 vbp M5 M6 vbpc M7 M8 vbnc M9 M10 vcmfb} {
        set y [gate $a t r [expr {[lindex $D($b,gtop) 0 0] + 0.13}]]
        gate $b t l [expr {[lindex $D($a,gtop) end 2] - 0.13}]
        set D($net,y) $y
    }

    # tail: a riser per quad column from the top row's source to M0's drains
    foreach x [list $ql $qr] top [list M1a M2a] bottom [list M2b M1b] {
        via via2 $x $D($top,ys)
        via via2 $x $D($bottom,ys)
        via via2 $x $D(M0,yd)
        wire m3 0.4 $x $D($top,ys) $x $D(M0,yd)
    }

    # input drains to the cascodes' sources: dp at ql+1 and qr+1, dn at ql-1 and qr-1
    set ydp [expr {$q2 + 7.57 / 2.0 + 1.0}]
    set ydn [expr {$ydp + 1.0}]
    foreach {x dev top net yh} [list \
            [expr {$ql + 1.0}] M1a M1C dp $ydp \
            [expr {$qr - 1.0}] M2a M2C dn $ydn] {
        via via2 $x $D($dev,yd)
        via via2 $x $D($top,ys)
        wire m3 0.4 $x $D($dev,yd) $x $D($top,ys)
        via via3 $x $yh
    }
    foreach {x dev yh x2} [list \
            [expr {$qr + 1.0}] M1b $ydp [expr {$ql + 1.0}] \
            [expr {$ql - 1.0}] M2b $ydn [expr {$qr - 1.0}]] {
        via via2 $x $D($dev,yd)
        wire m3 0.4 $x $D($dev,yd) $x $yh
        via via3 $x $yh
        wire m4 0.5 $x $yh $x2 $yh
    }

    # inputs: top row gates out over the top, bottom row gates out under the bottom,
    # joined diagonally by metal4 runs between the quad and M0
    set yxp [expr {4.82 + 1.0}]
    set yxn [expr {4.82 + 2.0}]
    foreach {dev which end xo yh x2 net} [list \
            M1a t l [expr {$ql - 3.0}] $yxp [expr {$qr + 4.0}] xp \
            M2a t r [expr {$qr + 3.0}] $yxn [expr {$ql - 4.0}] xn] {
        set y [gate $dev $which $end $xo]
        via via2 $xo $y
        wire m3 0.4 $xo $y $xo $yh
        via via3 $xo $yh
        wire m4 0.5 $xo $yh $x2 $yh
        via via3 $x2 $yh
        set D($net,x) $xo
        set D($net,y) [expr {($y + $yh) / 2.0}]
    }
    foreach {dev end xo yh} [list \
            M1b r [expr {$qr + 4.0}] $yxp \
            M2b l [expr {$ql - 4.0}] $yxn] {
        set y [gate $dev b $end $xo]
        via via2 $xo $y
        wire m3 0.4 $xo $y $xo $yh
    }

    # cascode drains up to metal4 and over to the folding risers
    set yf [expr {$yc + 7.57 / 2.0 + 1.5}]
    foreach {dev dx xr yh} [list M1C -0.6 $xfp $yf M2C 0.6 $xfn [expr {$yf + 1.0}]] {
        set x [expr {$D($dev,x) + $dx}]
        via via2 $x $D($dev,yd)
        wire m3 0.4 $x $D($dev,yd) $x $yh
        via via3 $x $yh
        wire m4 0.5 $x $yh $xr $yh
        via via3 $xr $yh
    }

    # tail gate from the bottom pads
    set D(vbn,y) [gate M0 b r [expr {$D(M0,ringr) + 1.5}]]
    set D(vbn,x) [expr {$D(M0,ringr) + 1.5}]

    # supplies. vdda: metal1 rail over the PMOS rings, M5|M6 bridged to M3|M4;
    # the cascodes' gates rise to a metal4 rail above. vss: metal1 rail under
    # the bottom rings, every NMOS ring bridged to its neighbour below.
    set yt [expr {$D(M3,ringt)}]
    wire m1 0.6 $D(M3,ringl) [expr {$yt + 0.2}] $D(M4,ringr) [expr {$yt + 0.2}]
    foreach {a b} {M5 M3 M6 M4} {
        set x $D($a,x)
        rect m1 [expr {$x - 0.3}] $D($a,ringt) [expr {$x + 0.3}] $D($b,ringb)
    }
    set D(vdda,y) [expr {$yt + 1.5}]
    set D(vdda,x1) $D(M3,ringl)
    set D(vdda,x2) [expr {$xb + 16.0}]
    foreach x [list [expr {$xa - 6.0}] [expr {$xa + 6.0}]] {
        stack $x $yt 1 4
        wire m4 0.6 $x $yt $x $D(vdda,y)
    }
    wire m4 1.0 $D(vdda,x1) $D(vdda,y) $D(vdda,x2) $D(vdda,y)
    set y [gate M1C t r [expr {[lindex $D(M2C,gtop) 0 0] + 0.13}]]
    gate M2C t l [expr {[lindex $D(M1C,gtop) end 2] - 0.13}]
    via via2 $xb $y
    wire m3 0.4 $xb $y $xb $D(vdda,y)
    via via3 $xb $D(vdda,y)

    set yb [expr {$D(M9,ringb)}]
    wire m1 0.6 $D(M9,ringl) [expr {$yb - 0.2}] $D(M0,ringr) [expr {$yb - 0.2}]
    foreach {a b} {M7 M9 M8 M10 M2b M0 M1b M0 M1a M2b M2a M1b M1C M1a M2C M2a} {
        set x $D($a,x)
        rect m1 [expr {$x - 0.2}] $D($a,ringb) [expr {$x + 0.2}] $D($b,ringt)
    }
    set D(vss,y) $yb
}

# ---------------------------------------------------------------- CMFB
# Switched-capacitor CMFB, drawn apart so that it can be redrawn alone. Its
# transistors and then its four MIMs stand in one row under a channel of
# metal4 buses, one per net; every terminal rises in metal3 to its bus.
# The buses yp, yn, vcmfb and vbn run on west to the OTA's nodes (xyp, xyn,
# xcf, xbn); vss and vdda join the OTA's rails.
set cmfb_bus {cm1 cm1b cm2 cm2b yp yn vcmfb vcm vbn sbp stp sbn stn}

# device: {name model w l {drain source gate}}, a source of vss or vdda is the ring
set cmfb_n {
    {MNI1  nfet_01v8     0.5 0.15 {cm1b vss  cm1}}
    {MNI2  nfet_01v8     0.5 0.15 {cm2b vss  cm2}}
    {MS1Np nfet_01v8_lvt 1   0.15 {sbp  vcm   cm1}}
    {MS2Np nfet_01v8     1   0.15 {stp  vbn   cm1}}
    {MS3Np nfet_01v8_lvt 1   0.15 {sbp  yp    cm2}}
    {MS4Np nfet_01v8     1   0.15 {stp  vcmfb cm2}}
    {MS1Nn nfet_01v8_lvt 1   0.15 {sbn  vcm   cm1}}
    {MS2Nn nfet_01v8     1   0.15 {stn  vbn   cm1}}
    {MS3Nn nfet_01v8_lvt 1   0.15 {sbn  yn    cm2}}
    {MS4Nn nfet_01v8     1   0.15 {stn  vcmfb cm2}}
}
set cmfb_p {
    {MPI1  pfet_01v8     1   0.15 {cm1b vdda cm1}}
    {MPI2  pfet_01v8     1   0.15 {cm2b vdda cm2}}
    {MS1Pp pfet_01v8_lvt 2   0.35 {vcm  sbp  cm1b}}
    {MS3Pp pfet_01v8_lvt 2   0.35 {yp   sbp  cm2b}}
    {MS1Pn pfet_01v8_lvt 2   0.35 {vcm  sbn  cm1b}}
    {MS3Pn pfet_01v8_lvt 2   0.35 {yn   sbn  cm2b}}
}
# MIM: {name top bottom}, 6.2 x 6.2 um
set cmfb_c {
    {CCp vcmfb yp}
    {CSp stp   sbp}
    {CCn vcmfb yn}
    {CSn stn   sbn}
}

proc cmfb {x0 ybus xyp xyn xcf xbn yrail yvdda} {
    global D out root cmfb_bus cmfb_n cmfb_p cmfb_c
    set k 0
    foreach n $cmfb_bus {
        set bus($n) [expr {$ybus + 1.0 * $k}]
        incr k
    }
    set yrow [expr {$ybus - 5.0}]

    # a switch: drain west, source east, gate up to the buses. The PMOS follow
    # the NMOS in the same row, so that no riser crosses another.
    set x [expr {$x0 + 1.8}]
    foreach dev [concat $cmfb_n $cmfb_p] {
        lassign $dev name model w l nets
        lassign $nets nd ns ng
        mos $name $model $w $l 1 $x $yrow
        set xd [sx $name 0]
        set xs [sx $name 1]
        via1v $xd $yrow
        via1v $xs $yrow
        set xo [expr {$D($name,ringl) - 0.6}]
        wire m2 0.26 $xd $yrow $xo $yrow
        via via2 $xo $yrow
        wire m3 0.4 $xo $yrow $xo $bus($nd)
        via via3 $xo $bus($nd)
        if {$ns eq "vss" || $ns eq "vdda"} {
            set xo $D($name,ringr)
            wire m2 0.26 $xs $yrow $xo $yrow
            via mcon $xo $yrow
            via via1 $xo $yrow
        } else {
            set xo [expr {$D($name,ringr) + 0.6}]
            wire m2 0.26 $xs $yrow $xo $yrow
            via via2 $xo $yrow
            wire m3 0.4 $xo $yrow $xo $bus($ns)
            via via3 $xo $bus($ns)
        }
        set yg [gatebar $name t]
        # the unused gate pad alone is under metal1's minimum area
        lassign [lindex $D($name,gbot) 0] - y1 - y2
        rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        via via1 $x $yg
        via via2 $x $yg
        wire m3 0.4 $x $yg $x $bus($ng)
        via via3 $x $bus($ng)
        # ring down to its rail
        rect m1 [expr {$x - 0.3}] $yrail [expr {$x + 0.3}] $D($name,ringb)
        if {$name eq [lindex $cmfb_n end 0]} { set xn $x }
        if {$name eq [lindex $cmfb_p 0 0]}   { set xp $x }
        set xl $x
        set x [expr {$x + 4.0}]
    }

    # rails: vss on from the OTA's, vdda under the PMOS, rising in metal3
    # past the buses and in metal4 to the OTA's vdda rail at yvdda
    wire m1 0.6 [expr {$x0 - 4.0}] $yrail [expr {$xn + 1.6}] $yrail
    set xv [expr {$xl + 2.4}]
    wire m1 0.6 [expr {$xp - 1.6}] $yrail $xv $yrail
    stack $xv $yrail 1 3
    set ytop [expr {$bus(stn) + 2.0}]
    wire m3 0.4 $xv $yrail $xv $ytop
    via via3 $xv $ytop
    wire m4 1.0 $xv $ytop $xv $yvdda
    set D(cmfb,xv) $xv
    set xcap [expr {$xl + 8.0}]

    # MIMs in the bottom row: bottom plate by a metal3 stub off the plate's top
    # edge, top plate by metal4 out above the plate and a via3 1.8 um clear of capm
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6.2 l 6.2]
    cd $out
    writeall force $cell
    cd $root
    set mag $out/$cell.mag
    set cx1 1e9; set cy2 -1e9; set cx2 -1e9
    foreach r [magrects $mag mimcap] {
        set cx1 [expr {min($cx1,[lindex $r 0])}]
        set cx2 [expr {max($cx2,[lindex $r 2])}]
        set cy2 [expr {max($cy2,[lindex $r 3])}]
    }
    set yc [expr {$yrail + 2.3}]
    set x [expr {$xcap - $cx1}]
    foreach cap $cmfb_c {
        lassign $cap name nt nb
        setbox $x $yc $x $yc
        getcell $cell child 0 0
        identify $name
        set mid [expr {$x + ($cx1 + $cx2) / 2.0}]
        set ytop [expr {$yc + $cy2}]
        set xt [expr {$mid - 1.5}]
        wire m4 0.6 $xt [expr {$ytop - 0.6}] $xt [expr {$ytop + 1.8}]
        via via3 $xt [expr {$ytop + 1.8}]
        wire m3 0.4 $xt [expr {$ytop + 1.8}] $xt $bus($nt)
        via via3 $xt $bus($nt)
        set xb [expr {$mid + 1.5}]
        wire m3 0.5 $xb [expr {$ytop + 0.1}] $xb $bus($nb)
        via via3 $xb $bus($nb)
        set x [expr {$x + 10.0}]
    }

    # buses, with the OTA's nodes joined on the west
    set xe [expr {$x - 10.0 + $cx2 + 1.0}]
    foreach n $cmfb_bus {
        set xw [expr {$x0 - 1.0}]
        switch $n {
            yp    { set xw $xyp }
            yn    { set xw $xyn }
            vcmfb { set xw $xcf }
            vbn   { set xw $xbn }
        }
        wire m4 0.5 $xw $bus($n) $xe $bus($n)
        set D(bus,$n) $bus($n)
    }
    set D(cmfb,x0) $x0
}

# ---------------------------------------------------------------- core
ota 0 42
cmfb 60 9.0 $D(yp,x) $D(yn,x) 0 $D(vbn,x) [expr {$D(vss,y) - 0.2}] $D(vdda,y)
wire m4 1.0 [expr {$D(M0,ringr) - 2.0}] $D(vdda,y) [expr {$D(cmfb,xv) + 0.5}] $D(vdda,y)

# OTA nodes to the CMFB's buses
via via3 $D(yp,x) $D(bus,yp)
via via3 $D(yn,x) $D(bus,yn)
foreach {x y n} [list 0 $D(vcmfb,y) vcmfb $D(vbn,x) $D(vbn,y) vbn] {
    via via2 $x $y
    wire m3 0.4 $x $y $x $D(bus,$n)
    via via3 $x $D(bus,$n)
}

# capacitor array above, its vss trunk down to the OTA's rail
caparray -22.8 [expr {$D(vdda,y) + 6.0}]
set ys [expr {$D(vss,y) - 0.2}]
wire m4 2.0 $D(cap,vl) $ys $D(cap,vl) $D(cap,yb)
wire m1 0.6 $D(cap,vl) $ys $D(M9,ringl) $ys
stack $D(cap,vl) $ys 1 4

# ---------------------------------------------------------------- ports
proc pin {name layer x y} {
    tag $name $layer $x $y
    port make
}
foreach n {ap bp cp dp ep fp an bn cn dn en fn} {
    pin $n m4 $D(trunk,$n) [expr {$D(cap,tb) + 0.5}]
}
pin xp   m3 $D(xp,x) $D(xp,y)
pin xn   m3 $D(xn,x) $D(xn,y)
pin yp   m3 $D(yp,x) $D(yp,y)
pin yn   m3 $D(yn,x) $D(yp,y)
pin vbp  m2 0 $D(vbp,y)
pin vbpc m2 0 $D(vbpc,y)
pin vbnc m2 0 $D(vbnc,y)
pin vbn  m4 $D(vbn,x) $D(bus,vbn)
pin cm1  m4 [expr {$D(cmfb,x0) - 0.5}] $D(bus,cm1)
pin cm2  m4 [expr {$D(cmfb,x0) - 0.5}] $D(bus,cm2)
pin vcm  m4 [expr {$D(cmfb,x0) - 0.5}] $D(bus,vcm)
pin vdda m4 20 $D(vdda,y)
pin vss  m1 -10 $ys

# ---------------------------------------------------------------- output
cd $out
select top cell
writeall force
gds write core.gds
cd $root
