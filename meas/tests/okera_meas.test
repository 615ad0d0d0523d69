# ----------------------------------------------------------------------------
# okera_meas.test  tests of the shared measurement procedures
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. okera_meas.tcl]

proc tmpfile {name text} {
    return [makeFile [string trimright $text \n] $name]
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# --- read_table
test read-1 {a wrdata table reads by name} -body {
    set t [okera::read_table [tmpfile a.dat "time v(a) v(b)\n0 1 2\n1e-9 3 4.5\n"]]
    list [okera::column $t v(a)] [okera::column $t v(b)]
} -result {{1 3} {2 4.5}}
test read-2 {a missing file fails} -body {
    okera::read_table /nonexistent/x.dat
} -returnCodes error -match glob -result {*no file*}
test read-3 {a garbled value fails} -body {
    okera::read_table [tmpfile b.dat "time v(a)\n0 1\n1 nan?\n"]
} -returnCodes error -match glob -result {*no number*}
test read-4 {a short row fails} -body {
    okera::read_table [tmpfile c.dat "time v(a)\n0 1\n1\n"]
} -returnCodes error -match glob -result {*1 values for 2 names*}
test read-5 {a header alone fails} -body {
    okera::read_table [tmpfile d.dat "time v(a)\n"]
} -returnCodes error -match glob -result {*no data rows*}
test read-6 {an absent column fails} -body {
    okera::column [okera::read_table [tmpfile e.dat "time v(a)\n0 1\n1 2\n"]] v(z)
} -returnCodes error -match glob -result {*no column*}

# --- crossings and interpolation
test cross-1 {a rising ramp crosses a quarter of the way up at a quarter of the time} -body {
    okera::crossings {0 1 2} {0 1 2} 0.5 rise
} -result 0.5
test cross-2 {a falling crossing is not a rising one, and the other way round} -body {
    list [okera::crossings {0 1 2} {2 1 0} 1.5 fall] [okera::crossings {0 1 2} {2 1 0} 1.5 rise] \
         [okera::crossings {0 1 2} {0 1 2} 1.5 fall]
} -result {0.5 {} {}}
test cross-3 {a pulse gives its edges in order} -body {
    okera::crossings {0 1 2 3 4} {0 1 1 0 0} 0.5 fall
} -result 2.5
test cross-4 {a wrong direction fails} -body {
    okera::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*neither*}
test value-1 {interpolation between samples} -body {
    okera::value_at {0 1e-6 2e-6} {0 2 6} 1.5e-6
} -result 4.0
test value-2 {a time outside the record fails} -body {
    okera::value_at {0 1} {0 1} 2
} -returnCodes error -match glob -result {*outside*}
test mean-1 {mean of a ramp over a window} -body {
    list [okera::mean_between {0 1 2} {0 1 2} 0 2] [okera::mean_between {0 1 2} {0 1 2} 1 2]
} -result {1.0 1.5}
test mean-2 {an empty window fails} -body {
    okera::mean_between {0 1 2} {0 1 2} 1 1
} -returnCodes error -match glob -result {*empty window*}

# --- codes
test code-1 {bits are read LSB first against the threshold} -body {
    set hi {1.8 1.8}; set lo {0 0}
    # 641 = 1010000001b: bits 0, 7, 9 set.
    okera::code_at {0 1} [list $hi $lo $lo $lo $lo $lo $lo $hi $lo $hi] 0.5 0.9
} -result 641
test code-2 {the threshold matters: 0.8 V is a 0 at 0.9 and a 1 at 0.7} -body {
    list [okera::code_at {0 1} [list {0.8 0.8}] 0.5 0.9] [okera::code_at {0 1} [list {0.8 0.8}] 0.5 0.7]
} -result {0 1}
test x-1 {the specification's x at the levels and mid-scale} -body {
    list [format %.4f [okera::ideal_x [okera::level_vin 0.12]]] [format %.4f [okera::ideal_x [okera::level_vin 0.88]]] \
         [format %.4f [okera::ideal_x [okera::level_vin mid]]]
} -result {122.3800 900.6200 512.0000}
test x-2 {a level out of range fails} -body {
    okera::level_vin 1.2
} -returnCodes error -match glob -result {*no level*}
test worst-1 {worst keeps the sign of the largest magnitude, in either order} -body {
    list [okera::worst_abs {1 -3 2}] [okera::worst_abs {-3 1}] [okera::worst_abs {1 -3}] [okera::worst_abs {2 -1}] [okera::worst_abs {-1 2}]
} -result {-3 -3 -3 2 2}
test worst-2 {no values fails} -body { okera::worst_abs {} } -returnCodes error -match glob -result {*no values*}

set ideal {{0 mid 512} {0 0.12 122} {0 0.38 389} {0 0.63 645} {0 0.88 901}
           {1 mid 512} {1 0.12 122} {1 0.38 389} {1 0.63 645} {1 0.88 901}}
test err-1 {an ideal converter has no error and no offset} -body {
    set r [okera::code_errors $ideal]
    list [dict get $r worst] [dict get $r offset]
} -result {0 0}
test err-2 {a common offset is removed from the error and reported as offset} -body {
    set shifted {}
    foreach r $ideal { lassign $r c l k; lappend shifted [list $c $l [expr {$k + 3}]] }
    set r [okera::code_errors $shifted]
    list [dict get $r worst] [dict get $r offset]
} -result {0 3}
test err-3 {each channel is held to its own mid-scale} -body {
    set r [okera::code_errors {{0 mid 514} {0 0.12 124} {1 mid 510} {1 0.12 124}}]
    list [dict get $r errors] [dict get $r worst] [dict get $r offset]
} -result {{{0 0.12 0} {1 0.12 4}} 4 2}
test err-4 {the worst of unequal errors, in both orders, keeps its sign} -body {
    set a [okera::code_errors {{0 mid 512} {0 0.12 123} {0 0.88 899}}]
    set b [okera::code_errors {{0 0.88 899} {0 0.12 123} {0 mid 512}}]
    list [dict get $a worst] [dict get $b worst]
} -result {-2 -2}
test err-5 {offsets of two channels: the larger magnitude, in both orders} -body {
    list [dict get [okera::code_errors {{0 mid 511} {1 mid 515} {0 0.12 121} {1 0.12 125}}] offset] \
         [dict get [okera::code_errors {{1 mid 515} {0 mid 511} {1 0.12 125} {0 0.12 121}}] offset]
} -result {3 3}
test err-6 {a channel without mid-scale fails} -body {
    okera::code_errors {{0 mid 512} {1 0.12 122}}
} -returnCodes error -match glob -result {*channel 1 has no mid-scale*}
test err-7 {a garbled code fails} -body {
    okera::code_errors {{0 mid 512} {0 0.12 12x}}
} -returnCodes error -match glob -result {*no integer*}
test err-8 {mid-scale alone fails} -body {
    okera::code_errors {{0 mid 512}}
} -returnCodes error -match glob -result {*no level*}

# --- settling
proc expo {tau final n dt} {
    set t {}; set v {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend t [expr {$i * $dt}]
        lappend v [expr {$final * (1.0 - exp(-$i * $dt / $tau))}]
    }
    return [list $t $v]
}
test settle-1 {a first-order step settles to 1/1000 in tau*ln(1000)} -body {
    lassign [expo 10e-9 1.0 2000 0.1e-9] t v
    near [okera::settle_time $t $v 0 1.0 1e-3] [expr {10e-9 * log(1000)}] 0.1e-9
} -result 1
test settle-2 {a slower step takes twice as long} -body {
    lassign [expo 20e-9 1.0 4000 0.1e-9] t v
    near [okera::settle_time $t $v 0 1.0 1e-3] [expr {20e-9 * log(1000)}] 0.2e-9
} -result 1
test settle-3 {a falling step settles the same way} -body {
    lassign [expo 10e-9 -1.0 2000 0.1e-9] t v
    near [okera::settle_time $t $v 0 -1.0 1e-3] [expr {10e-9 * log(1000)}] 0.1e-9
} -result 1
test settle-5 {a step that enters the band only near the end of the record fails} -body {
    lassign [expo 10e-9 1.0 760 0.1e-9] t v
    okera::settle_time $t $v 0 1.0 1e-3
} -returnCodes error -match glob -result {*not settled*}
test settle-4 {a record that never settles fails} -body {
    lassign [expo 10e-9 1.0 100 0.1e-9] t v
    okera::settle_time $t $v 0 1.0 1e-3
} -returnCodes error -match glob -result {*not settled*}

# --- phase margin of a two-pole loop: T = A0 / ((1 + s/p1)(1 + s/p2))
proc twopole {a0 p1 p2} {
    set f {}; set g {}; set ph {}
    for {set k 0} {$k <= 800} {incr k} {
        set fr [expr {10 ** (1 + $k / 100.0)}]
        lappend f $fr
        lappend g [expr {20 * log10($a0) - 10 * log10(1 + ($fr/$p1)**2) - 10 * log10(1 + ($fr/$p2)**2)}]
        lappend ph [expr {-(atan($fr/$p1) + atan($fr/$p2)) * 180 / acos(-1)}]
    }
    return [list $f $g $ph]
}
test pm-1 {two poles with the second at the crossover give about 52 degrees} -body {
    # A0 = 1e4, p1 = 100 Hz, p2 = 1 MHz: fc solves |T| = 1 near 0.786 MHz; PM = 90 - atan(fc/p2).
    lassign [twopole 1e4 100 1e6] f g ph
    set fc 786151.0
    near [okera::phase_margin $f $g $ph] [expr {90 - atan($fc/1e6) * 180 / acos(-1)}] 0.5
} -result 1
test pm-2 {a second pole ten times further gives a larger margin} -body {
    lassign [twopole 1e4 100 1e7] f g ph
    expr {[okera::phase_margin $f $g $ph] > 84}
} -result 1
test pm-3 {a loop that never crosses 0 dB fails} -body {
    okera::phase_margin {1 10} {-3 -6} {0 -10}
} -returnCodes error -match glob -result {*never falls*}

# --- words from a record
proc word_record {words {prefix ""}} {
    # each word: code_valid rises at 1 us + k * 2 us, code and channel set 0.5 us before it
    set names [list time ${prefix}cvalid ${prefix}cch]
    for {set i 0} {$i < 10} {incr i} { lappend names ${prefix}c$i }
    set t [dict create]
    foreach n $names { dict set t $n {} }
    set code 0; set ch 0; set k 0
    for {set step 0} {$step <= 40 * max(1, [llength $words])} {incr step} {
        set time [expr {$step * 50e-9}]
        set slot [expr {int($time / 2e-6)}]
        set within [expr {$time - $slot * 2e-6}]
        if {$slot < [llength $words] && $within >= 0.5e-6} { lassign [lindex $words $slot] ch code }
        set valid [expr {$slot < [llength $words] && $within >= 1e-6 && $within < 1.5e-6 ? 1.8 : 0.0}]
        dict lappend t time $time
        dict lappend t ${prefix}cvalid $valid
        dict lappend t ${prefix}cch [expr {$ch ? 1.8 : 0.0}]
        for {set i 0} {$i < 10} {incr i} { dict lappend t ${prefix}c$i [expr {($code >> $i) & 1 ? 1.8 : 0.0}] }
    }
    return $t
}
test words-1 {each word's channel and code, in order} -body {
    okera::record_codes [word_record {{0 512} {1 122} {0 901}}]
} -result {{0 512} {1 122} {0 901}}
test words-2 {a prefix selects the converter} -body {
    okera::record_codes [word_record {{1 1023} {0 0}} b_] b_
} -result {{1 1023} {0 0}}
test words-3 {a record with no word fails} -body {
    okera::record_codes [word_record {}]
} -returnCodes error -match glob -result {*no word*}
test words-4 {a record without a code bit fails} -body {
    okera::record_codes [dict remove [word_record {{0 5}}] c7]
} -returnCodes error -match glob -result {*no column 'c7'*}

# --- strobes, decisions and residue transfer
proc strobe_text {rows} {
    set out "k ts yd half hi_p hi_n lo_p lo_n\n"
    set k 0
    foreach r $rows { append out "[incr k] $r\n" }
    return $out
}
test strobe-1 {an evaluation is unresolved when neither node reaches vdda/2, per comparator} -body {
    set s [okera::strobe_table [tmpfile s1.txt [strobe_text {
        {1e-6 0.1 0.9 1.8 0.2 0.1 1.7}
        {2e-6 0.1 0.9 0.5 0.4 1.8 0.0}
        {3e-6 0.1 0.9 0.3 0.89 0.2 0.3}
        {4e-6 0.1 0.85 0.0 0.86 0.9 0.0}
    }]]]
    okera::unresolved $s
} -result 3
test strobe-2 {strobes out of time order fail} -body {
    okera::strobe_table [tmpfile s2.txt [strobe_text {{2e-6 0 0.9 1.8 0 0 1.8} {1e-6 0 0.9 1.8 0 0 1.8}}]]
} -returnCodes error -match glob -result {*not in time order*}
test strobe-3 {a table without a node column fails} -body {
    okera::strobe_table [tmpfile s3.txt "k ts yd half hi_p hi_n lo_p\n1 1e-6 0 0.9 1.8 0 0\n2 2e-6 0 0.9 1.8 0 0\n"]
} -returnCodes error -match glob -result {*no column 'lo_n'*}

# A record of two words of three strobes each (two decisions and a sign), 20 ns steps:
# strobe k at 1 + 3k us, its reference enable on from 0.5 to 1.0 us after it, code_valid
# rising 0.5 us after each sign strobe, cmp_hi as given per strobe.
proc dec_record {refs his} {
    set strobes {}
    foreach k {0 1 2 3 4 5} { lappend strobes [expr {(1 + 3 * $k) * 1e-6}] }
    set t [dict create]
    for {set i 0} {$i <= 1000} {incr i} {
        set tt [expr {$i * 20e-9}]
        dict lappend t time $tt
        set on {brp 0.0 brc 0.0 brn 0.0}
        set hi 0.0; set valid 0.0
        foreach ts $strobes ref $refs h $his k {0 1 2 3 4 5} {
            if {$tt >= $ts && $tt < $ts + 2e-6} { set hi [expr {$h ? 1.8 : 0.0}] }
            if {$tt >= $ts + 0.5e-6 && $tt < $ts + 1.0e-6} {
                if {$k % 3 == 2} { set valid 1.8 } else { dict set on $ref 1.8 }
            }
        }
        dict for {n v} $on { dict lappend t $n $v }
        dict lappend t cmp_hi $hi
        dict lappend t cvalid $valid
    }
    return [list $strobes $t]
}
proc strobes_of {times ys} {
    set rows {}
    foreach t $times y $ys { lappend rows "$t $y 0.9 1.8 0 1.8 0" }
    return [okera::strobe_table [tmpfile sd[incr ::sdn].txt [strobe_text $rows]]]
}
set sdn 0
test dec-1 {registered d from the reference enables, the sign from comparator hi} -body {
    lassign [dec_record {brp brn x brc brp x} {1 0 1 0 1 0}] times rec
    okera::strobe_decisions [strobes_of $times {0.3 -0.2 0.01 0.0 0.2 -0.1}] $rec 3
} -result {{1 0.3 1} {2 -0.2 -1} {3 0.01 1} {1 0.0 0} {2 0.2 1} {3 -0.1 -1}}
test dec-2 {a sign strobe in the wrong place fails} -body {
    lassign [dec_record {brp brn x brc brp x} {1 0 1 0 1 0}] times rec
    okera::strobe_decisions [strobes_of $times {0 0 0 0 0 0}] $rec 2
} -returnCodes error -match glob -result {*cycle 2 of its word, but code_valid does not follow*}
test dec-2b {strobes that make no whole word fail} -body {
    lassign [dec_record {brp brn x brc brp x} {1 0 1 0 1 0}] times rec
    okera::strobe_decisions [strobes_of [lrange $times 0 4] {0 0 0 0 0}] $rec 3
} -returnCodes error -match glob -result {*no whole number*}
test dec-3 {two reference switches on at once fail} -body {
    lassign [dec_record {brp brn x brc brp x} {1 0 1 0 1 0}] times rec
    dict set rec brc [dict get $rec brp]
    okera::strobe_decisions [strobes_of $times {0 0 0 0 0 0}] $rec 3
} -returnCodes error -match glob -result {*2 reference switches*}
test wrong-1 {a decision against Y beyond the margin is wrong, inside it is not} -body {
    okera::wrong_decisions {
        {1 0.20 1} {2 0.20 0} {3 0.05 -1}
        {1 0.14 0} {2 -0.20 0} {3 -0.05 -1}
        {1 -0.10 -1} {2 0.0 0} {3 0.01 -1}
    } 0.5 0.02 3
} -result 4
test wrong-2 {the sign is judged against zero, not the thresholds} -body {
    list [okera::wrong_decisions {{1 0 0} {2 0 0} {3 0.1 1}} 0.5 0.02 3] \
         [okera::wrong_decisions {{1 0 0} {2 0 0} {3 0.1 -1}} 0.5 0.02 3]
} -result {0 1}
test cycle-1 {residue errors of each cycle within a word, none across words} -body {
    set e [okera::cycle_errors {{1 0.3 1} {2 0.1012 0} {3 0.2 1} {1 -0.4 -1} {2 -0.2996 1} {3 0 -1}} 0.5 3]
    lmap p $e { lassign $p y d err; list $y $d [format %.4f $err] }
} -result {{0.3 1 0.0012} {0.1012 0 -0.0024} {-0.4 -1 0.0004} {-0.2996 1 1.0992}}
test cycle-2 {a word of sign strobes alone gives no error to take} -body {
    okera::cycle_errors {{1 0.1 1}} 0.5 1
} -returnCodes error -match glob -result {*no cycle*}
test fit-1 {the fit recovers offset, gain and reference terms, and their signs} -body {
    set pts {}
    foreach y {-0.3 -0.1 0.05 0.2 0.4} {
        foreach d {-1 0 1} { lappend pts [list $y $d [expr {0.0002 + 0.001 * $y - 0.0012 * $d}]] }
    }
    lmap c [okera::fit_cycle_errors $pts] { format %.6f $c }
} -result {0.000200 0.001000 -0.001200}
test fit-2 {one decision value alone cannot fix the reference term} -body {
    okera::fit_cycle_errors {{0.1 1 0} {0.2 1 0} {0.3 1 0}}
} -returnCodes error -match glob -result {*do not fix*}

cleanupTests
