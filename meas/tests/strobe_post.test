# ----------------------------------------------------------------------------
# strobe_post.test  tests of strobe_post.tcl
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
set script [file join [file dirname [file normalize [info script]]] .. strobe_post.tcl]

# Two words of three strobes (two decisions, then the sign) at 1 + 3k us; after each decision
# the reference enable REF is on from 0.5 to 1.0 us after the strobe, after each sign code_valid
# rises at 0.5 us; comparator hi holds HI from the strobe on. Columns carry PREFIX.
proc record {refs his {prefix ""}} {
    set out "time ${prefix}brp ${prefix}brc ${prefix}brn ${prefix}cmp_hi ${prefix}cvalid\n"
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 20e-9}]
        set on {brp 0 brc 0 brn 0}
        set hi 0; set valid 0
        foreach ref $refs h $his k {0 1 2 3 4 5} {
            set ts [expr {(1 + 3 * $k) * 1e-6}]
            if {$t >= $ts && $t < $ts + 2e-6} { set hi [expr {$h ? 1.8 : 0}] }
            if {$t >= $ts + 0.5e-6 && $t < $ts + 1.0e-6} {
                if {$k % 3 == 2} { set valid 1.8 } else { dict set on $ref 1.8 }
            }
        }
        append out "$t [dict get $on brp] [dict get $on brc] [dict get $on brn] $hi $valid\n"
    }
    return $out
}
# The strobe table: Y before each strobe, both StrongARM nodes of hi and lo as given.
proc strobes {ys {nodes {}}} {
    set out "k ts yd half hi_p hi_n lo_p lo_n\n"
    foreach y $ys k {0 1 2 3 4 5} {
        set n [expr {[llength $nodes] ? [lindex $nodes $k] : {1.8 0 0 1.8}}]
        append out "[expr {$k + 1}] [expr {(1 + 3 * $k) * 1e-6}] $y 0.9 $n\n"
    }
    return $out
}
proc run {args} {
    set rc [catch {exec tclsh $::script --nper 3 {*}$args 2>@1} out]
    return [list $rc $out]
}
proc fig {out name} {
    if {![regexp -line "^$name = (\\S+)$" $out - v]} { return "none" }
    return $v
}

# Word 1: Y 0.3 (d +1) then 2*0.3 - 0.5 - 1.2 mV = 0.0988 (d 0) then 2*0.0988 for the sign.
# Word 2: Y -0.3 (d -1) then -0.6 + 0.5 + 1.2 mV = -0.0988 (d 0), then the sign. A reference
# 1.2 mV high at every decision: ref_err_mv = -1.2, cycle errors 1.2 mV at most.
set ys {0.3 0.0988 0.1976 -0.3 -0.0988 -0.1976}
test strobe-post-1 {decisions right, residue errors found with their sign} -body {
    set r [makeFile [record {brp brc x brn brc x} {1 0 1 0 0 0}] r1.txt]
    set s [makeFile [strobes $ys] s1.txt]
    lassign [run $r $s] rc out
    list $rc [fig $out strobes] [fig $out unresolved] [fig $out wrong_decisions] \
        [fig $out cycle_err_mv] [fig $out ref_err_mv] [fig $out gain_err_pct]
} -result {0 6 0 0 1.2000 -1.2000 0.0000}
test strobe-post-2 {a decision against Y and an unresolved comparator are counted} -body {
    set r [makeFile [record {brc brc x brn brc x} {1 0 0 0 0 0}] r2.txt]
    set s [makeFile [strobes $ys {{1.8 0 0 1.8} {0.3 0.2 0 1.8} {1.8 0 0 1.8} {0 1.8 1.8 0} {0 1.8 0.5 0.5} {0 1.8 1.8 0}}] s2.txt]
    lassign [run $r $s] rc out
    list $rc [fig $out unresolved] [fig $out wrong_decisions]
} -result {0 2 2}
test strobe-post-3 {two converters: each by its prefix, and the totals} -body {
    set ra [record {brp brc x brn brc x} {1 0 1 0 0 0} a_]
    set rb [record {brc brc x brn brc x} {1 0 1 0 0 0} b_]
    set lines {}
    foreach la [split [string trim $ra] \n] lb [split [string trim $rb] \n] {
        lappend lines "$la [lrange $lb 1 end]"
    }
    set r [makeFile [join $lines \n] r3.txt]
    set s [makeFile [strobes $ys] s3.txt]
    lassign [run $r $s:a_ $s:b_] rc out
    list $rc [fig $out a_wrong_decisions] [fig $out b_wrong_decisions] [fig $out wrong_decisions] [fig $out unresolved]
} -result {0 0 1 1 0}
test strobe-post-4 {a missing strobe table fails} -body {
    set r [makeFile [record {brp brc x brn brc x} {1 0 1 0 0 0}] r4.txt]
    lassign [run $r /nonexistent/strobes.txt] rc out
    list $rc [string match *no\ file* $out]
} -result {1 1}
test strobe-post-5 {a record without the converter's columns fails} -body {
    set r [makeFile [record {brp brc x brn brc x} {1 0 1 0 0 0}] r5.txt]
    set s [makeFile [strobes $ys] s5.txt]
    lassign [run $r $s:z_] rc out
    list $rc [string match *no\ column* $out]
} -result {1 1}

test strobe-post-6 {forced decisions: the transfer alone, no decision judged} -body {
    set r [makeFile [record {brc brc x brn brc x} {1 0 0 0 0 0}] r6.txt]
    set s [makeFile [strobes $ys {{0 0 0 0} {0 0 0 0} {0 0 0 0} {0 0 0 0} {0 0 0 0} {0 0 0 0}}] s6.txt]
    lassign [run --forced $r $s] rc out
    list $rc [fig $out unresolved] [fig $out wrong_decisions] [fig $out strobes]
} -result {0 none none 6}
test strobe-post-7 {an unknown option fails} -body {
    lassign [run --fast x y] rc out
    list $rc [string match *unknown\ option* $out]
} -result {1 1}

cleanupTests
