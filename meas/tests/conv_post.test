# ----------------------------------------------------------------------------
# conv_post.test  tests of conv_post.tcl
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
set script [file join [file dirname [file normalize [info script]]] .. conv_post.tcl]
set levels0 {mid 0.38 0.88 0.12 0.63}
set levels1 {0.12 0.63 mid 0.38 0.88}

# The words of the five frames, ch0 then ch1 in each: {channel code} pairs, ideal unless shifted
# per channel or bumped per word (1-based).
proc codes {{shift0 0} {shift1 0} {bump {}}} {
    set ideal {mid 512 0.12 122 0.38 389 0.63 645 0.88 901}
    set words {}
    set w 0
    foreach l0 $::levels0 l1 $::levels1 {
        foreach ch {0 1} l [list $l0 $l1] s [list $shift0 $shift1] {
            incr w
            set c [expr {[dict get $ideal $l] + $s}]
            if {[dict exists $bump $w]} { incr c [dict get $bump $w] }
            lappend words [list $ch $c]
        }
    }
    return $words
}

# A record: 1 MHz clock (rising at k us), busy high, one strobe at 3 us (falls at 3.5 us) with
# both comparators high, a second at 6 us with both low; the reference switch closes after each
# falling strobe edge as given; Y moves by gap_mv over the gap at 5 us. Word k (0-based) is
# valid from 10 + 1.5 k us for 0.5 us, its code set 0.3 us before; each word's sign decision is
# a strobe that falls as code_valid rises, with brc on after it (IDLE).
proc wave {words ref1 ref2 gap_mv} {
    set out "time clk busy yp yn cmp_hi cmp_lo strobe brp brc brn cvalid cch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9\n"
    set code 0; set ch 0
    for {set i 0} {$i <= 1300} {incr i} {
        set t [expr {$i * 20e-9}]
        set us [expr {$t * 1e6}]
        set ph [expr {$us - floor($us)}]
        set clk [expr {$ph < 0.5 ? 1.8 : 0.0}]
        set strobe [expr {($us >= 3.0 && $us < 3.5) || ($us >= 6.0 && $us < 6.5) ? 1.8 : 0.0}]
        set hi [expr {$us >= 3.0 && $us < 6.0 ? 1.8 : 0.0}]
        set lo [expr {$us >= 3.0 && $us < 6.0 ? 1.8 : 0.0}]
        set brp 0.0; set brc 0.0; set brn 0.0
        if {$us >= 3.5 && $us < 4.0} { set $ref1 1.8 }
        if {$us >= 6.5 && $us < 7.0} { set $ref2 1.8 }
        set dy 0.0
        if {$us >= 5.0 && $us < 5.5} { set dy [expr {$gap_mv * 1e-3 * ($us - 5.0) / 0.5}] }
        if {$us >= 5.5} { set dy [expr {$gap_mv * 1e-3}] }
        set valid 0.0
        set k [expr {int(floor(($us - 9.7) / 1.5))}]
        if {$k >= 0 && $k < [llength $words]} {
            lassign [lindex $words $k] ch code
            set within [expr {$us - 10.0 - 1.5 * $k}]
            if {$within >= 0 && $within < 0.5} { set valid 1.8 }
            if {$within >= -0.5 && $within < 0} { set strobe 1.8 }
            if {$within >= 0 && $within < 0.5} { set brc 1.8 }
        }
        append out [format "%.9e %g 1.8 %.9f %.9f %g %g %g %g %g %g %g %g " $t $clk [expr {0.9 + $dy}] 0.9 $hi $lo $strobe $brp $brc $brn $valid [expr {$ch ? 1.8 : 0.0}]]
        for {set b 0} {$b < 10} {incr b} { append out [expr {($code >> $b) & 1}] " " }
        append out "\n"
    }
    return $out
}

proc run {wave} {
    set dir [makeDirectory cp[incr ::n]]
    if {$wave ne ""} { makeFile $wave conv_wave.txt $dir }
    set rc [catch {exec tclsh $::script $dir --ch0 $::levels0 --ch1 $::levels1 2>@1} out]
    return [list $rc $out]
}
proc fig {out name} {
    if {![regexp -line "^$name = (\\S+)$" $out - v]} { return "none" }
    return $v
}
set n 0

test post-1 {ideal codes: no error, no offset; decisions match; gap measured} -body {
    lassign [run [wave [codes] brp brn 2.0]] rc out
    list $rc [fig $out err_lsb] [fig $out offset_lsb] [fig $out dec_checked] [fig $out dec_mismatch] [fig $out gap_y_mv]
} -result {0 0 0 2 0 2}
test post-2 {a channel's offset is removed and reported; a bumped code is the worst error} -body {
    lassign [run [wave [codes 2 -1 {6 -2}] brp brn 1.0]] rc out
    # word 6 is ch1's mid-scale (frame 3): ch1's offset is -1 - 2 = -3, and its levels read +2 against it
    list $rc [fig $out err_lsb] [fig $out offset_lsb] [fig $out err_ch1_012]
} -result {0 2 -3 2}
test post-3 {a positive and a negative error: the larger magnitude wins either way} -body {
    lassign [run [wave [codes 0 0 {3 1 9 -2}] brp brn 1.0]] rc1 out1
    lassign [run [wave [codes 0 0 {3 -2 9 1}] brp brn 1.0]] rc2 out2
    list [fig $out1 err_lsb] [fig $out2 err_lsb] [fig $out1 err_ch0_063] [fig $out2 err_ch0_038]
} -result {2 2 -2 -2}
test post-4 {a registered d that differs from the held decision is counted} -body {
    lassign [run [wave [codes] brc brn 1.0]] rc out
    list [fig $out dec_checked] [fig $out dec_mismatch]
} -result {2 1}
# Y keeps the move after its gap, so the later gaps end with the whole of it.
test post-5 {the gap figure scales with the move: twice the move, twice the figure} -body {
    lassign [run [wave [codes] brp brn 4.0]] rc out
    fig $out gap_y_mv
} -result 4
test post-13 {the gap that ends a word, where code_valid rises, is not counted} -body {
    # a 50 mV Y over the gap 11.0-11.5 us, which ends as the second word's code_valid rises
    # (11.5 us, a falling clock edge): counted, it would read 50
    set out2 {}
    foreach line [split [wave [codes] brp brn 1.0] \n] {
        if {[scan $line "%e" tt] == 1 && $tt >= 11.0e-6 && $tt < 11.5e-6} {
            set w [split $line " "]
            lset w 3 0.95
            set line [join $w " "]
        }
        lappend out2 $line
    }
    lassign [run [join $out2 \n]] rc out
    list $rc [fig $out gap_y_mv]
} -result {0 1}
test post-14 {the same Y over an ordinary gap is counted} -body {
    set out2 {}
    foreach line [split [wave [codes] brp brn 1.0] \n] {
        if {[scan $line "%e" tt] == 1 && $tt >= 13.0e-6 && $tt < 13.5e-6} {
            set w [split $line " "]
            lset w 3 0.95
            set line [join $w " "]
        }
        lappend out2 $line
    }
    lassign [run [join $out2 \n]] rc out
    list $rc [fig $out gap_y_mv]
} -result {0 50}
test post-6 {a missing record fails} -body {
    lassign [run ""] rc out
    list $rc [string match "*no file*conv_wave.txt*" $out]
} -result {1 1}
test post-7 {a garbled record fails} -body {
    lassign [run [string map {"1.8 1.8" "1.8 x"} [wave [codes] brp brn 1.0]]] rc out
    list $rc [string match "*no number*" $out]
} -result {1 1}
test post-8 {a missing word fails} -body {
    lassign [run [wave [lrange [codes] 0 end-1] brp brn 1.0]] rc out
    list $rc [string match "*9 codes for 10 words*" $out]
} -result {1 1}
test post-9 {words out of channel order fail} -body {
    set w [codes]
    lassign [run [wave [lreplace $w 1 1 {0 122}] brp brn 1.0]] rc out
    list $rc [string match "*word 2 is channel 0*" $out]
} -result {1 1}
test post-10 {a record without its strobe column fails} -body {
    lassign [run [string map {strobe strobx} [wave [codes] brp brn 1.0]]] rc out
    list $rc [string match "*no column 'strobe'*" $out]
} -result {1 1}
test post-12 {a sign decision without its word fails} -body {
    set rec [wave [codes] brp brn 1.0]
    # an extra strobe in the record, falling as no code_valid rises, reads as a decision with
    # two references off: it must fail, not pass as a sign
    set lines [split $rec \n]
    set out2 {}
    foreach line $lines {
        if {[scan $line "%e" tt] == 1 && $tt >= 8.0e-6 && $tt < 8.5e-6} {
            set w [split $line " "]
            lset w 7 1.8
            set line [join $w " "]
        }
        lappend out2 $line
    }
    lassign [run [join $out2 \n]] rc out
    list $rc [string match "*0 reference switches on*" $out]
} -result {1 1}
test post-11 {a record without a code bit fails} -body {
    lassign [run [string map {" c5 " " cx5 "} [wave [codes] brp brn 1.0]]] rc out
    list $rc [string match "*no column 'c5'*" $out]
} -result {1 1}

cleanupTests
