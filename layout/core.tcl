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

# Via1 and via2 on a gate pad with their wider enclosures sideways, clear of
# the drain and source pads of a 0.42 um finger below
proc gatevia {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    setbox [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    paint m1
    paint m2
    setbox [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint via2
    setbox [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    paint m2
    setbox [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    paint m3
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
proc moscell {model w l nf} {
    global out root
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf guard 1 topc 1 botc 1 viagb 100 viagt 100]
    cd $out
    writeall force $cell
    cd $root
    return $cell
}

# Width in um of a kit transistor as mos draws it
proc moswidth {model w l nf} {
    global out
    set f [open $out/[moscell $model $w $l $nf].mag]; set text [read $f]; close $f
    regexp {FIXED_BBOX (\S+) \S+ (\S+)} $text -> a c
    return [expr {($c - $a) * 0.005}]
}

proc mos {inst model w l nf x y} {
    global D out root
    set cell [moscell $model $w $l $nf]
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

# Every plate is shielded from the plates of every other capacitor. Each
# signal unit sits in a window of a vss frame of metal3 (the bottom-plate
# metal) 1.35 um clear of its capm (capm.11), with a metal4 vss line in each
# column gap. The block is split in the middle by a field of trunks, one per
# plate in metal2 with vss lines between. Channels between the rows carry a
# row's top plates in their lower half and the next row's bottom plates in
# their upper half, on metal4 tracks between metal4 vss lines, each towards
# the field. On each side of the field the tracks of a half nest (the unit
# nearest the field on the slot nearest its row), so that a stub crosses
# only vss lines, which are broken around it. Where a slot holds a track from
# each side, the west one ends on a trunk west of the east one's (trunk_order).
# The channels hold no metal3, because a plate's capacitance to vss loads Y or
# X and moves the residue: a sheet under every track added 30 fF to each
# plate. The field has a metal3 vss sheet at the channels only, between the
# tracks and the trunks.
set cap_size    12.35
set cap_pitch_x 15.5
set cap_keep    1.35
set line_pitch  1.2
set field_pitch 0.8
set line_width  0.4
set trunk_order {bp ap en fn bn an ep fp dp cp dn cn}

# A signal unit, capm lower-left at x y. It is drawn here because the kit's
# generator adds a metal4 strip of the bottom plate beside the top plate.
proc mimunit {x y} {
    global cap_size
    set s $cap_size
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $s + 0.2}] [expr {$y + $s + 0.2}]
    rect mimcap $x $y [expr {$x + $s}] [expr {$y + $s}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $s - 0.2}] [expr {$y + $s - 0.2}]
    rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $s - 0.195}] [expr {$y + $s - 0.195}]
}

# A horizontal metal4 vss line from x1 to x2, broken around the stubs at the
# x in breaks, each piece tied to the metal3 below it at the x in ties
proc vssline {y x1 x2 breaks ties} {
    global line_width
    set h [expr {$line_width / 2.0}]
    set gap [expr {$line_width / 2.0 + 0.4}]
    set a $x1
    foreach b [concat [lsort -real $breaks] [list end]] {
        set e [expr {$b eq "end" ? $x2 : $b - $gap}]
        if {$e > $a} {
            rect m4 $a [expr {$y - $h}] $e [expr {$y + $h}]
            foreach xt $ties {
                if {$xt > $a + 0.5 && $xt < $e - 0.5} { via via3 $xt $y }
            }
        }
        if {$b ne "end"} { set a [expr {$b + $gap}] }
    }
}

# Slots of one half: west and east lists of nets, nearest the field first.
# Returns {net slot ...}, slot 1 nearest the row, with the east side shifted
# by one slot either way when the trunk order forbids a shared slot.
proc halfslots {west east} {
    global trunk_order
    foreach shift {0 1 -1} {
        set r {}
        set ok 1
        foreach n $west i {0 1 2} { lappend r $n [expr {$i + 1 + max(0, -$shift)}] }
        foreach n $east i {0 1 2} { lappend r $n [expr {$i + 1 + max(0, $shift)}] }
        foreach {a sa} [lrange $r 0 5] {
            foreach {b sb} [lrange $r 6 end] {
                if {$sa == $sb && [lsearch $trunk_order $a] > [lsearch $trunk_order $b]} { set ok 0 }
            }
        }
        if {$ok} { return $r }
    }
    error "caparray: no slots for west $west east $east"
}

proc caparray {x0 y0} {
    global out root D cap_rows cap_top cap_bot cap_size cap_pitch_x cap_keep \
        line_pitch field_pitch line_width trunk_order
    set s $cap_size
    set p $line_pitch
    set w $line_width
    set ncol 8
    set nrow 6
    set nf [expr {2 * [llength $trunk_order]}]

    # dummy unit from the kit's generator, its bottom-plate strip on the right
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $s l $s]
    cd $out
    writeall force $cell
    cd $root
    set mag $out/$cell.mag
    set cx1 1e9; set cy1 1e9
    foreach r [magrects $mag mimcap] {
        set cx1 [expr {min($cx1,[lindex $r 0])}]
        set cy1 [expr {min($cy1,[lindex $r 1])}]
    }
    set mx2 -1e9
    foreach r [magrects $mag metal3] { set mx2 [expr {max($mx2,[lindex $r 2])}] }
    set strip [expr {$mx2 - $cx1 - $s}]

    # columns, the field between columns 3 and 4: its lines 0 .. nf, 2 um
    # inside the capm of either side
    set fw [expr {4.0 + $nf * $field_pitch}]
    for {set i 0} {$i < $ncol} {incr i} {
        set X($i) [expr {$x0 + $i * $cap_pitch_x + ($i >= $ncol / 2 ? $fw - $cap_pitch_x + $s : 0.0)}]
    }
    set xfl [expr {$X(3) + $s}]
    set xfr $X(4)
    for {set k 0} {$k <= $nf} {incr k} { set xf($k) [expr {$xfl + 2.0 + $k * $field_pitch}] }
    set k 1
    foreach n $trunk_order {
        set D(trunk,$n) $xf($k)
        incr k 2
    }
    set gaps {}
    for {set i 0} {$i < $ncol - 1} {incr i} {
        if {$i == $ncol / 2 - 1} continue
        lappend gaps [expr {($X($i) + $s + $X([expr {$i + 1}])) / 2.0}]
    }
    set ties [lrange $gaps 1 end-1]
    set xv [expr {$X(0) - 1.3}]
    set xw [expr {$X([expr {$ncol - 1}]) + $s + $strip + 1.4}]
    set xa [expr {$X(0) - 2.0}]
    set xb [expr {$xw + 0.5}]

    # halves of channel c (above row c): top plates of row c, bottom plates
    # of row c + 1, as {net slot ...}
    for {set c 0} {$c < $nrow - 1} {incr c} {
        foreach half {lower upper} r [list $c [expr {$c + 1}]] plate {cap_top cap_bot} {
            set slots($c,$half) {}
            if {$r < 1 || $r > $nrow - 2} continue
            set row [lindex $cap_rows [expr {$r - 1}]]
            upvar 0 $plate name
            set west {}
            set east {}
            foreach u [lreverse [lrange $row 0 2]] { lappend west $name($u) }
            foreach u [lrange $row 3 5] { lappend east $name($u) }
            set slots($c,$half) [halfslots $west $east]
            foreach {n q} $slots($c,$half) {
                set col($r,$n) [expr {[lsearch [lmap u $row {set name($u)}] $n] + 1}]
            }
        }
    }

    # heights: capm bottom of each row; channel lines 0 .. top, vss on the even
    # ones, a slot q of the lower half on line 2q - 1, of the upper on top + 1 - 2q.
    # Next to a dummy row the lines keep 1.6 um from the capm: at 1.0 the field's
    # sheet joins the dummy row's frame through a neck that Magic's wide-metal
    # rule (met3.3c) flags.
    set Y(0) $y0
    for {set c 0} {$c < $nrow - 1} {incr c} {
        set nl 0
        set nu 0
        foreach {n q} $slots($c,lower) { set nl [expr {max($nl, $q)}] }
        foreach {n q} $slots($c,upper) { set nu [expr {max($nu, $q)}] }
        set top($c) [expr {2 * ($nl + $nu)}]
        set ybase($c) [expr {$Y($c) + $s + ($nl > 0 ? 1.0 : 1.6)}]
        set ylast($c) [expr {$ybase($c) + $top($c) * $p}]
        set Y([expr {$c + 1}]) [expr {$ylast($c) + ($nu > 0 ? 1.45 : 1.6)}]
    }
    set ytop [expr {$Y([expr {$nrow - 1}]) + $s}]

    # stubs: {half net x line}
    for {set c 0} {$c < $nrow - 1} {incr c} {
        set stubs($c) {}
        foreach {n q} $slots($c,lower) {
            set x [expr {$X($col($c,$n)) + $s / 2.0}]
            lappend stubs($c) [list lower $n $x [expr {2 * $q - 1}]]
        }
        set r [expr {$c + 1}]
        foreach {n q} $slots($c,upper) {
            set x [expr {$X($col($r,$n)) + $s / 2.0}]
            lappend stubs($c) [list upper $n $x [expr {$top($c) + 1 - 2 * $q}]]
        }
    }

    # metal3: a frame round the units of each row (none over the field), strips
    # in the inner column gaps through the channels, a sheet over the field at
    # each channel with a hole at each drop
    set sheets {}
    set holes {}
    for {set j 0} {$j < $nrow} {incr j} {
        set y1 [expr {$Y($j) - 1.75}]
        set y2 [expr {$Y($j) + $s + 1.75}]
        lappend sheets [list $xa $y1 [expr {$xfl + $strip}] $y2] [list [expr {$xfr - $strip}] $y1 $xb $y2]
        if {$j == 0 || $j == $nrow - 1} continue
        for {set i 1} {$i < $ncol - 1} {incr i} {
            lappend holes [list [expr {$X($i) - $cap_keep}] [expr {$Y($j) - $cap_keep}] \
                [expr {$X($i) + $s + $cap_keep}] [expr {$Y($j) + $s + $cap_keep}]]
        }
    }
    for {set c 0} {$c < $nrow - 1} {incr c} {
        set y1 [expr {$ybase($c) - 1.0}]
        set y2 [expr {$ylast($c) + 1.0}]
        foreach xg $ties {
            lappend sheets [list [expr {$xg - 0.225}] $y1 [expr {$xg + 0.225}] $y2]
        }
        lappend sheets [list [expr {$xfl + $strip}] $y1 [expr {$xfr - $strip}] $y2]
        foreach st $stubs($c) {
            lassign $st half n x line
            set y [expr {$ybase($c) + $line * $p}]
            set xt $D(trunk,$n)
            lappend holes [list [expr {$xt - 0.66}] [expr {$y - 0.66}] [expr {$xt + 0.66}] [expr {$y + 0.66}]]
        }
    }
    foreach b $sheets { rect m3 {*}$b }
    foreach b $holes {
        setbox {*}$b
        erase m3
    }

    # units
    for {set j 0} {$j < $nrow} {incr j} {
        for {set i 0} {$i < $ncol} {incr i} {
            if {$j > 0 && $j < $nrow - 1 && $i > 0 && $i < $ncol - 1} {
                mimunit $X($i) $Y($j)
                continue
            }
            # dummy: top plate joined to its bottom-plate strip, which the
            # frame ties to vss
            setbox [expr {$X($i) - $cx1}] [expr {$Y($j) - $cy1}] [expr {$X($i) - $cx1}] [expr {$Y($j) - $cy1}]
            getcell $cell child 0 0
            identify cu_${i}_${j}
            rect m4 [expr {$X($i) + 0.2}] [expr {$Y($j) + 0.2}] \
                    [expr {$X($i) + $s + $strip - 0.02}] [expr {$Y($j) + $s - 0.2}]
        }
    }

    # stubs and tracks: a top plate rises in metal4, a bottom plate leaves in
    # metal3 and comes down in metal4 from a via3 clear of its capm
    for {set c 0} {$c < $nrow - 1} {incr c} {
        foreach st $stubs($c) {
            lassign $st half n x line
            set y [expr {$ybase($c) + $line * $p}]
            if {$half eq "lower"} {
                wire m4 $w $x [expr {$Y($c) + $s - 0.5}] $x $y
                for {set k 0} {$k < $line} {incr k 2} { lappend br($c,$k) $x }
            } else {
                set cb $Y([expr {$c + 1}])
                set yu [expr {$cb - 0.6}]
                wire m3 0.5 $x [expr {$cb - 0.1}] $x $yu
                via via3 $x $yu
                wire m4 $w $x $yu $x $y
                for {set k [expr {$line + 1}]} {$k <= $top($c)} {incr k 2} { lappend br($c,$k) $x }
            }
            set xt $D(trunk,$n)
            wire m4 $w $x $y $xt $y
            stack $xt $y 2 4
            lappend drops($n) $y
        }

        # vss lines from trunk to trunk, tied also at the field's outer lines
        for {set k 0} {$k <= $top($c)} {incr k 2} {
            vssline [expr {$ybase($c) + $k * $p}] $xv $xw \
                [expr {[info exists br($c,$k)] ? $br($c,$k) : {}}] [concat $ties $xf(0) $xf($nf)]
        }
    }

    # metal4 vss beside every unit, from channel to channel
    set xm [concat $gaps [expr {$xfl + 1.575}] [expr {$xfr - 1.575}]]
    for {set j 1} {$j < $nrow - 1} {incr j} {
        set c [expr {$j - 1}]
        foreach x $xm {
            rect m4 [expr {$x - 0.5}] $ylast($c) [expr {$x + 0.5}] $ybase($j)
        }
    }

    # trunks from their lowest track to their highest, the field's vss lines
    # tied to the sheet at each channel's first line
    foreach n $trunk_order {
        set ylo [tcl::mathfunc::min {*}$drops($n)]
        set yhi [tcl::mathfunc::max {*}$drops($n)]
        wire m2 $w $D(trunk,$n) $ylo $D(trunk,$n) $yhi
        set D(pin,$n) [list m2 $D(trunk,$n) $ylo]
    }
    set yf1 [expr {$ybase(0) - 1.0}]
    set yf2 [expr {$ylast([expr {$nrow - 2}]) + 1.0}]
    for {set k 0} {$k <= $nf} {incr k 2} {
        rect m2 [expr {$xf($k) - $w / 2.0}] $yf1 [expr {$xf($k) + $w / 2.0}] $yf2
        for {set c 0} {$c < $nrow - 1} {incr c} { via via2 $xf($k) $ybase($c) }
    }

    # vss trunks at the west and east edges, tied to the frames
    foreach x [list $xv $xw] {
        wire m4 2.0 $x [expr {$y0 - 1.0}] $x [expr {$ytop + 1.0}]
    }
    for {set j 0} {$j < $nrow} {incr j} {
        set y [expr {$Y($j) + $s / 2.0}]
        via via3 [expr {$xv + 0.4}] $y
        via via3 [expr {$xw - 0.4}] $y
    }
    set D(cap,vl) $xv
    set D(cap,yb) [expr {$y0 - 1.0}]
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
# Switched-capacitor CMFB, drawn apart so that it can be redrawn alone. The
# phase drivers stand in a row at the bottom under a channel of their own, the
# switches in a second row above it under the main channel, and the MIMs over
# that. Buses are metal4 and every terminal rises to its bus in metal3, except
# vcmfb, which rises in metal2 under a vss strip (shielded, below).
# Neighbours share the riser of a common drain or source, and a side on vss or
# vdda is tied to the device's own ring. The nets that both channels carry are
# joined in metal3 at the west end, clear of the rows. yp, yn, vcmfb and vbn
# run on west to the OTA's nodes.

# Rows, west to east: a device, the net of a riser between two devices, or -
# where two rings stand side by side
set cmfb_drivers {
    MNB1 cm1b MPB1 - MPD1 cm1d MND1 - MNE1 cm1db MPE1 -
    MPE2 cm2db MNE2 - MND2 cm2d MPD2 - MPB2 cm2b MNB2
}
set cmfb_switches {
    yp MS3Pp sbp MS1Pp vcm MS1Np sbp MS3Np yp MD4Np vcmfb MS4Np stp MS2Np vbn
    MS2Nn stn MS4Nn vcmfb MD4Nn yn MS3Nn sbn MS1Nn vcm MS1Pn sbn MS3Pn yn
}

# device: model w l, nets of the west and east stripes, gate
array set cmfb_dev {
    MNB1  {nfet_01v8     0.5  0.15 vss   cm1b  cm1}
    MPB1  {pfet_01v8     1    0.15 cm1b  vdda  cm1}
    MPD1  {pfet_01v8     0.42 2    vdda  cm1d  cm1b}
    MND1  {nfet_01v8     0.42 2    cm1d  vss   cm1b}
    MNE1  {nfet_01v8     0.5  0.15 vss   cm1db cm1d}
    MPE1  {pfet_01v8     1    0.15 cm1db vdda  cm1d}
    MPE2  {pfet_01v8     1    0.15 vdda  cm2db cm2d}
    MNE2  {nfet_01v8     0.5  0.15 cm2db vss   cm2d}
    MND2  {nfet_01v8     0.42 2    vss   cm2d  cm2b}
    MPD2  {pfet_01v8     0.42 2    cm2d  vdda  cm2b}
    MPB2  {pfet_01v8     1    0.15 vdda  cm2b  cm2}
    MNB2  {nfet_01v8     0.5  0.15 cm2b  vss   cm2}
    MS3Pp {pfet_01v8_lvt 2    0.35 yp    sbp   cm2db}
    MS1Pp {pfet_01v8_lvt 2    0.35 sbp   vcm   cm1db}
    MS1Np {nfet_01v8_lvt 1    0.15 vcm   sbp   cm1d}
    MS3Np {nfet_01v8_lvt 1    0.15 sbp   yp    cm2d}
    MD4Np {nfet_01v8     0.42 0.15 vcmfb vcmfb cm2b}
    MS4Np {nfet_01v8     0.84 0.15 vcmfb stp   cm2}
    MS2Np {nfet_01v8     0.84 0.15 stp   vbn   cm1}
    MS2Nn {nfet_01v8     0.84 0.15 vbn   stn   cm1}
    MS4Nn {nfet_01v8     0.84 0.15 stn   vcmfb cm2}
    MD4Nn {nfet_01v8     0.42 0.15 vcmfb vcmfb cm2b}
    MS3Nn {nfet_01v8_lvt 1    0.15 yn    sbn   cm2d}
    MS1Nn {nfet_01v8_lvt 1    0.15 sbn   vcm   cm1d}
    MS1Pn {pfet_01v8_lvt 2    0.35 vcm   sbn   cm1db}
    MS3Pn {pfet_01v8_lvt 2    0.35 sbn   yn    cm2db}
}

# Buses, bottom to top. In the main channel the gate, vcm and vbn buses lie
# under those of the plate nets, so that a plate's riser can come down to its
# bus over a switch whose own riser ends lower. A vss bus lies between the
# phase buses and the rest and ties the shields over the vcmfb risers: an
# unshielded vcmfb riser took 0.1-0.8 fF from each phase line, and the output
# CM moves about 8 mV per fF of cm2's coupling less cm2b's at ff_hot. vcmfb
# runs between yp and yn, so that on its way to the OTA it couples to both
# alike.
set cmfb_low  {cm1 cm1b cm1d cm1db cm2 cm2b cm2d cm2db}
set cmfb_high {cm1 cm2 cm2b cm1d cm1db cm2d cm2db vss vcm vbn stp stn yp vcmfb yn}

# A row of devices centred at height y, from x on, tied to the vss rail at yss
# and the vdda rail at ydd. Returns the risers as {net x y}, y being where each
# starts: the strap for a drain or source, the top pad for a gate.
proc cmfbrow {tokens x y yss ydd} {
    global D cmfb_dev

    # place: a riser stands 0.8 um clear of the rings beside it
    set risers {}
    set prev ""
    set i 0
    foreach t $tokens {
        if {$t eq "-"} {
            set x [expr {$x + 0.6}]
        } elseif {[info exists cmfb_dev($t)]} {
            lassign $cmfb_dev($t) model w l
            if {$prev ne "" && $prev ne "-"} { set x [expr {$x + 0.8}] }
            set width [moswidth $model $w $l 1]
            mos $t $model $w $l 1 [expr {$x + $width / 2.0}] $y
            set x [expr {$x + $width}]
        } else {
            if {$prev ne ""} { set x [expr {$x + 0.8}] }
            if {$t ne "vcmfb"} { via via2 $x $y }
            lappend risers [list $t $x $y]
            set tx($i) $x
        }
        set prev $t
        incr i
    }

    # straps: a stripe goes to the riser of its net beside it, or across the
    # device to the other one (MD4, both stripes on vcmfb), or to its ring
    set n [llength $tokens]
    for {set i 0} {$i < $n} {incr i} {
        set name [lindex $tokens $i]
        if {![info exists cmfb_dev($name)]} continue
        lassign $cmfb_dev($name) model w l west east gate
        set beside {}
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {[info exists tx($j)]} {
                lappend beside [list [lindex $tokens $j] $tx($j)]
            } else {
                lappend beside {}
            }
        }
        foreach net [list $west $east] s {0 1} {
            set xs [sx $name $s]
            via1v $xs $y
            if {$net eq "vss" || $net eq "vdda"} {
                set xo [expr {$s == 0 ? $D($name,ringl) : $D($name,ringr)}]
                wire m2 0.26 $xs $y $xo $y
                via mcon $xo $y
                via via1 $xo $y
                continue
            }
            set xo ""
            set order [expr {$s == 0 ? [list 0 1] : [list 1 0]}]
            foreach k $order {
                if {[lindex $beside $k 0] eq $net} { set xo [lindex $beside $k 1]; break }
            }
            if {$xo eq ""} { error "cmfb: no riser of $net beside $name" }
            wire m2 0.26 $xs $y $xo $y
        }

        # gate from the top pad; the unused bottom pad alone is under metal1's
        # minimum area
        set xc $D($name,x)
        set yg [gatebar $name t]
        lassign [lindex $D($name,gbot) 0] - y1 - y2
        rect m1 [expr {$xc - 0.2}] $y1 [expr {$xc + 0.2}] $y2
        gatevia $xc $yg
        lappend risers [list $gate $xc $yg]

        # ring to its rail
        if {[string match p* $model]} {
            rect m1 [expr {$xc - 0.3}] $D($name,ringt) [expr {$xc + 0.3}] $ydd
        } else {
            rect m1 [expr {$xc - 0.3}] $yss [expr {$xc + 0.3}] $D($name,ringb)
        }
    }

    # one well under two PMOS side by side
    set devs {}
    foreach t $tokens { if {[info exists cmfb_dev($t)]} { lappend devs $t } }
    foreach a [lrange $devs 0 end-1] b [lrange $devs 1 end] {
        if {[string match p* [lindex $cmfb_dev($a) 0]] && [string match p* [lindex $cmfb_dev($b) 0]]} {
            lassign $D($a,bbox) x1 ya1 - ya2
            lassign $D($b,bbox) - yb1 x2 yb2
            rect nwell [expr {$x1 - 0.265}] [expr {min($ya1,$yb1) - 0.265}] \
                       [expr {$x2 + 0.265}] [expr {max($ya2,$yb2) + 0.265}]
        }
    }
    set D(row,x1) [lindex $D([lindex $devs 0],bbox) 0]
    set D(row,x2) [lindex $D([lindex $devs end],bbox) 2]
    return $risers
}

# metal3 from y1 up or down to a bus at y2
proc tobus {x y1 y2} {
    wire m3 0.4 $x $y1 $x $y2
    via via3 $x $y2
}

# vcmfb rises in metal2 under a metal3 strip tied to the vss bus at ys, so
# that no phase bus or gate riser sees it on the way up
proc shielded {x y1 y2 ys} {
    wire m2 0.4 $x $y1 $x $y2
    stack $x $y2 2 4
    rect m3 [expr {$x - 0.5}] [expr {$y1 - 0.5}] [expr {$x + 0.5}] [expr {$y2 - 0.65}]
    via via3 $x $ys
}

# The MIMs, one row of six columns symmetric about xa: CS of each side as a
# 2 x 2 block outside, CCp and CCn in the middle, all 1.6 um apart. Units are
# turned so that the via3 strip of the bottom plate lies on the block's outer
# edge (below the lower row, above the upper one), which leaves the gaps
# between columns free for metal4. The bottom plates of a block are joined in
# metal3 across its gaps, the top plates in metal4 over them; a top plate
# leaves by metal4 down the middle gap to a via3 clear of the plates. Returns
# {net x y} for each top plate's via3, and {net x1 x2 y} for each bottom plate,
# the span and lower edge of its metal3.
proc cmfbcaps {xa yc} {
    global out root
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6.2 l 6.2]
    cd $out
    writeall force $cell
    cd $root
    set mag $out/$cell.mag
    # capm and metal3 of the unit as generated, bottom plate strip on the right
    set cx1 1e9; set cy1 1e9; set cx2 -1e9; set cy2 -1e9
    foreach r [magrects $mag mimcap] {
        lassign $r a b d e
        set cx1 [expr {min($cx1,$a)}]; set cy1 [expr {min($cy1,$b)}]
        set cx2 [expr {max($cx2,$d)}]; set cy2 [expr {max($cy2,$e)}]
    }
    set mx2 -1e9
    foreach r [magrects $mag metal3] { set mx2 [expr {max($mx2,[lindex $r 2])}] }
    set c [expr {$cx2 - $cx1}]
    set strip [expr {$mx2 - $cx2}]
    set pitch [expr {$c + 1.6}]
    set yb [expr {$yc - $strip}]
    set yt [expr {$yc + $pitch + $c + $strip}]

    # units: {name column row}, columns 0..5 west to east, row 0 the lower
    set units {
        {CSp1 0 1} {CSp2 1 1} {CSp3 0 0} {CSp4 1 0} {CCp 2 0}
        {CCn 3 0} {CSn4 4 0} {CSn3 5 0} {CSn2 4 1} {CSn1 5 1}
    }
    foreach u $units {
        lassign $u name i j
        set lx [expr {$xa + ($i - 3) * $pitch + 0.8}]
        set ly [expr {$yc + $j * $pitch}]
        if {$j == 0} {
            setbox [expr {$lx - $cy1}] [expr {$ly + $cx2}] [expr {$lx - $cy1}] [expr {$ly + $cx2}]
            getcell $cell 90 child 0 0
        } else {
            setbox [expr {$lx + $cy2}] [expr {$ly - $cx1}] [expr {$lx + $cy2}] [expr {$ly - $cx1}]
            getcell $cell 270 child 0 0
        }
        identify $name
    }

    # CS blocks: plates joined, top plate down the middle gap
    set r {}
    set yv [expr {$yb - 0.65}]
    foreach {i sb st} {0 sbp stp 4 sbn stn} {
        set x0 [expr {$xa + ($i - 3) * $pitch + 0.8}]
        set x1 [expr {$x0 + $pitch}]
        rect m3 [expr {$x0 + $c + 0.1}] $yb [expr {$x1 - 0.1}] $yt
        rect m3 [expr {$x0 - 0.2}] [expr {$yc + $c + 0.1}] [expr {$x1 + $c + 0.2}] [expr {$yc + $pitch - 0.1}]
        rect m4 [expr {$x0 + 0.2}] [expr {$yc + 0.2}] [expr {$x1 + $c - 0.2}] [expr {$yc + $pitch + $c - 0.2}]
        set xm [expr {$x1 - 0.8}]
        wire m4 0.5 $xm [expr {$yc + 0.5}] $xm $yv
        via via3 $xm $yv
        lappend r [list $st $xm $yv] [list $sb [expr {$x0 - 0.2}] [expr {$x1 + $c + 0.2}] $yb]
    }

    # CC: top plates joined across the middle gap, down it to vcmfb
    rect m4 [expr {$xa - 1.0}] [expr {$yc + 0.2}] [expr {$xa + 1.0}] [expr {$yc + $c - 0.2}]
    wire m4 0.5 $xa [expr {$yc + 0.5}] $xa $yv
    via via3 $xa $yv
    lappend r [list vcmfb $xa $yv]
    lappend r [list yp [expr {$xa - 0.8 - $c - 0.2}] [expr {$xa - 0.6}] $yb]
    lappend r [list yn [expr {$xa + 0.6}] [expr {$xa + 0.8 + $c + 0.2}] $yb]
    return $r
}

proc cmfb {x0 yrail xyp xyn xcf xbn yvdda} {
    global D cmfb_drivers cmfb_switches cmfb_low cmfb_high

    # heights: driver row, its vdda rail and channel, switch row with its
    # rails, the main channel, MIMs
    set y1   [expr {$yrail + 2.0}]
    set vdd1 [expr {$y1 + 1.7}]
    set k 0
    foreach n $cmfb_low  { set low($n)  [expr {$y1 + 1.9 + 0.8 * $k}]; incr k }
    set y2   [expr {$low([lindex $cmfb_low end]) + 1.0}]
    set vss2 [expr {$y2 - 2.6}]
    set vdd2 [expr {$y2 + 2.0}]
    set k 0
    foreach n $cmfb_high { set high($n) [expr {$y2 + 2.2 + 0.8 * $k}]; incr k }
    set yc   [expr {$high([lindex $cmfb_high end]) + 3.2}]

    # west end: vdda's drop at x0, then one joiner a net; the rows start past them
    set joined {cm1 cm2 cm2b cm1d cm1db cm2d cm2db}
    set xr [expr {$x0 + 1.0 + 0.8 * [llength $joined] + 0.6}]

    # rows, and their risers to the channels
    foreach r [cmfbrow $cmfb_drivers $xr $y1 $yrail $vdd1] {
        lassign $r n x y
        tobus $x $y $low($n)
        lappend wl($n) $x
    }
    set x1end $D(row,x2)
    set xa ""
    foreach r [cmfbrow $cmfb_switches $xr $y2 $vss2 $vdd2] {
        lassign $r n x y
        if {$n eq "vbn"} { set xa $x }
        if {$n eq "cm2" || $n eq "vcmfb"} { lappend balance($n) $x $y }
        if {$n eq "sbp" || $n eq "sbn"} { lappend sb($n) $x; continue }
        if {$n eq "vcmfb"} {
            shielded $x $y $high(vcmfb) $high(vss)
            lappend wh(vss) $x
        } else {
            tobus $x $y $high($n)
        }
        lappend wh($n) $x
    }
    set x2beg $D(row,x1)

    # balance: an arm of vcmfb ending under each MS4 gate riser (cm2) makes up
    # for the second vcmfb side that each MD4 dummy's gate (cm2b) has, so that
    # the two phases' feedthrough onto vcmfb cancels
    foreach {xg yg} $balance(cm2) {
        set xv ""
        foreach {x -} $balance(vcmfb) {
            if {$xv eq "" || abs($x - $xg) < abs($xv - $xg)} { set xv $x }
        }
        set ya [expr {$yg + 0.5}]
        wire m2 0.4 $xv $ya $xg $ya
    }
    set x2end $D(row,x2)

    # MIMs over the switches. The CS bottom plates meet the switches' sb
    # risers; the CC bottom plates come down over MS4, whose gate riser ends
    # lower.
    foreach r [cmfbcaps $xa $yc] {
        lassign $r n xl xh yb
        switch $n {
            sbp - sbn {
                foreach x $sb($n) {
                    if {$x < $xl || $x > $xh} { error "cmfb: $n riser at $x is not under its plate" }
                    wire m3 0.4 $x $y2 $x [expr {$yb + 0.06}]
                }
            }
            yp - yn {
                set x $D([expr {$n eq "yp" ? "MS4Np" : "MS4Nn"}],x)
                if {$x < $xl || $x > $xh} { error "cmfb: $n riser at $x is not under its plate" }
                tobus $x [expr {$yb + 0.06}] $high($n)
                lappend wh($n) $x
            }
            default {
                lassign $r n x y
                tobus $x $y $high($n)
                lappend wh($n) $x
            }
        }
    }

    # joiners, and the buses' west ends: pins, or the OTA's nodes
    set k 0
    foreach n $joined {
        set x [expr {$x0 + 1.0 + 0.8 * $k}]
        via via3 $x $low($n)
        tobus $x $low($n) $high($n)
        lappend wl($n) $x
        lappend wh($n) $x
        incr k
    }
    lappend wh(vcm) [expr {$x0 + 0.5}]
    lappend wh(yp) $xyp
    lappend wh(yn) $xyn
    lappend wh(vcmfb) $xcf
    lappend wh(vbn) $xbn
    foreach n $cmfb_low {
        wire m4 0.5 [tcl::mathfunc::min {*}$wl($n)] $low($n) [tcl::mathfunc::max {*}$wl($n)] $low($n)
    }
    foreach n $cmfb_high {
        wire m4 0.5 [tcl::mathfunc::min {*}$wh($n)] $high($n) [tcl::mathfunc::max {*}$wh($n)] $high($n)
    }

    # rails: vss on from the OTA's, the switch row's vss down to it in metal2
    # past the rows' east end and up to the channel's vss bus, clear of the last
    # yn riser; vdda down from the OTA's rail at x0 in metal3
    set xe [expr {max($x1end, $x2end) + 2.0}]
    wire m1 0.6 [expr {$x0 - 2.7}] $yrail $xe $yrail
    wire m1 0.6 $x2beg $vss2 $xe $vss2
    stack $xe $yrail 1 2
    stack $xe $vss2 1 2
    wire m2 0.4 $xe $yrail $xe $high(vss)
    stack $xe $high(vss) 2 4
    wire m4 0.5 [expr {$x0 + 1.0}] $high(vss) $xe $high(vss)
    wire m1 0.6 $x0 $vdd1 $x1end $vdd1
    wire m1 0.6 $x0 $vdd2 $x2end $vdd2
    stack $x0 $vdd1 1 3
    stack $x0 $vdd2 1 3
    wire m3 0.4 $x0 $vdd1 $x0 $yvdda
    via via3 $x0 $yvdda

    foreach n {yp yn vcmfb vbn vcm} { set D(bus,$n) $high($n) }
    foreach n {cm1 cm2} {
        set D(bus,$n) $low($n)
        set D(pin,$n) [tcl::mathfunc::min {*}$wl($n)]
    }
    set D(pin,vcm) [expr {$x0 + 0.5}]
    set D(cmfb,xv) $x0
}

# ---------------------------------------------------------------- core
ota 0 42
cmfb [expr {$D(vbn,x) + 0.9}] [expr {$D(vss,y) - 0.2}] $D(yp,x) $D(yn,x) 0 $D(vbn,x) $D(vdda,y)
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
    pin $n {*}$D(pin,$n)
}
pin xp   m3 $D(xp,x) $D(xp,y)
pin xn   m3 $D(xn,x) $D(xn,y)
pin yp   m3 $D(yp,x) $D(yp,y)
pin yn   m3 $D(yn,x) $D(yp,y)
pin vbp  m2 0 $D(vbp,y)
pin vbpc m2 0 $D(vbpc,y)
pin vbnc m2 0 $D(vbnc,y)
pin vbn  m4 $D(vbn,x) $D(bus,vbn)
pin cm1  m4 $D(pin,cm1) $D(bus,cm1)
pin cm2  m4 $D(pin,cm2) $D(bus,cm2)
pin vcm  m4 $D(pin,vcm) $D(bus,vcm)
pin vdda m4 20 $D(vdda,y)
pin vss  m1 -10 $ys

# ---------------------------------------------------------------- output
cd $out
select top cell
writeall force
gds write core.gds
cd $root
