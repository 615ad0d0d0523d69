# ----------------------------------------------------------------------------
# compare_runs.test  tests of compare_runs.tcl
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
set script [file join [file dirname [file normalize [info script]]] .. compare_runs.tcl]

# A run folder of two words of ten strobes each, strobe k of word w at 1 + 12 w + k us. DS is
# the list of 18 registered decisions (nine a word), YS the 20 residues, CODES the two codes.
proc run_dir {name ds ys codes} {
    set dir [makeDirectory $name]
    set strobes "k ts yd half hi_p hi_n lo_p lo_n\n"
    set times {}
    set i 0
    foreach w {0 1} {
        for {set k 0} {$k < 10} {incr k} {
            set ts [expr {(1 + 12 * $w + $k) * 1e-6}]
            lappend times $ts
            append strobes "[incr i] $ts [lindex $ys [expr {$i - 1}]] 0.9 1.8 0 0 1.8\n"
        }
    }
    makeFile $strobes strobes.txt $dir
    set rec "time brp brc brn cmp_hi cvalid cch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9\n"
    for {set j 0} {$j <= 1300} {incr j} {
        set t [expr {$j * 20e-9}]
        set on {brp 0 brc 0 brn 0}
        set valid 0; set code 0; set ch 0
        set n 0; set di 0
        foreach ts $times {
            if {$n % 10 == 9} {
                if {$t >= $ts + 0.5e-6 && $t < $ts + 1.0e-6} { set valid 1.8 }
                if {$t >= $ts + 0.2e-6} { set code [lindex $codes [expr {$n / 10}]]; set ch [expr {$n / 10}] }
            } else {
                if {$t >= $ts + 0.5e-6 && $t < $ts + 0.95e-6} {
                    dict set on [dict get {1 brp 0 brc -1 brn} [lindex $ds $di]] 1.8
                }
                incr di
            }
            incr n
        }
        append rec "$t [dict get $on brp] [dict get $on brc] [dict get $on brn] 0 $valid [expr {$ch ? 1.8 : 0}]"
        for {set b 0} {$b < 10} {incr b} { append rec " [expr {($code >> $b) & 1 ? 1.8 : 0}]" }
        append rec "\n"
    }
    makeFile $rec conv_wave.txt $dir
    return $dir
}
proc run {a b} {
    set rc [catch {exec tclsh $::script $a $b 2>@1} out]
    return [list $rc $out]
}
proc fig {out name} {
    if {![regexp -line "^$name = (.+)$" $out - v]} { return "none" }
    return $v
}

set ds {1 0 -1 0 1 0 -1 0 1  -1 0 1 0 -1 0 1 0 -1}
set ys {}
for {set i 0} {$i < 20} {incr i} { lappend ys [expr {0.01 * $i - 0.1}] }

test compare-1 {one run against itself: no difference} -body {
    set a [run_dir ca1 $ds $ys {700 300}]
    lassign [run $a $a] rc out
    list $rc [fig $out code_diff_lsb] [fig $out decision_diff] [fig $out residue_diff_mv] [fig $out word_2] \
         [fig $out residue_diff_lsb] [fig $out strobes_compared]
} -result {0 0 0 0.0000 {300 300} 0.0000 20}
test compare-2 {a code, a decision and a residue that differ are found, either order} -body {
    set ds2 [lreplace $ds 4 4 0]
    set ys2 [lreplace $ys 7 7 [expr {[lindex $ys 7] + 0.0021}]]
    set b [run_dir cb2 $ds2 $ys2 {702 300}]
    set a [run_dir ca2 $ds $ys {700 300}]
    lassign [run $a $b] rc1 out1
    lassign [run $b $a] rc2 out2
    list $rc1 [fig $out1 code_diff_lsb] [fig $out1 decision_diff] [fig $out1 residue_diff_mv] \
         $rc2 [fig $out2 code_diff_lsb] [fig $out2 decision_diff] [fig $out2 residue_diff_mv]
} -result {0 2 1 2.1000 0 2 1 2.1000}
test compare-2b {residues referred to the input: cycle 1 weighs 128 times cycle 8, either order} -body {
    set ys2 [lreplace $ys 7 7 [expr {[lindex $ys 7] + 0.0021}]]
    set ys2 [lreplace $ys2 10 10 [expr {[lindex $ys2 10] - 0.0005}]]
    set a [run_dir ca2b $ds $ys {700 300}]
    set b [run_dir cb2b $ds $ys2 {700 300}]
    lassign [run $a $b] rc1 out1
    lassign [run $b $a] rc2 out2
    list $rc1 [fig $out1 residue_diff_mv] [fig $out1 residue_diff_lsb] $rc2 [fig $out2 residue_diff_lsb]
} -result {0 2.1000 0.5120 0 0.5120}
test compare-3 {a folder without its strobe table fails} -body {
    set a [run_dir ca3 $ds $ys {700 300}]
    set b [makeDirectory cb3]
    makeFile "x" conv_wave.txt $b
    lassign [run $a $b] rc out
    list $rc [string match *compare_runs:* $out]
} -result {1 1}

cleanupTests
