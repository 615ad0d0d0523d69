# ----------------------------------------------------------------------------
# settle_post.test  tests of settle_post.tcl on first-order steps
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
set script [file join [file dirname [file normalize [info script]]] .. settle_post.tcl]

# Two columns: a settles with tau 10 ns from 1 us, b with tau 20 ns from 1 us, towards 0.5 V and
# -0.5 V; c rings and never stays inside 1 mV.
proc record {} {
    set out "time a b c\n"
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 1e-9}]
        set u [expr {$t < 1e-6 ? 0 : $t - 1e-6}]
        set a [expr {0.5 * (1 - exp(-$u / 10e-9))}]
        set b [expr {-0.5 * (1 - exp(-$u / 20e-9))}]
        set c [expr {0.01 * sin($t * 2e8)}]
        append out [format "%.9e %.12f %.12f %.12f\n" $t $a $b $c]
    }
    return $out
}
proc run {args} {
    set rc [catch {exec tclsh $::script {*}$args 2>@1} out]
    list $rc $out
}
proc fig {out name} {
    if {![regexp -line "^$name = (\\S+)$" $out - v]} { return none }
    return $v
}
set f [makeFile [record] rec.txt]

# 0.25 mV of 0.5 V is 1/2000: tau * ln(2000) = 76.0 ns for tau 10 ns, 152.0 ns for 20 ns.
test settle-post-1 {each column and the worst, in ns} -body {
    lassign [run $f ts 0.25e-3 1e9 a:1e-6:0.5 b:1e-6:-0.5] rc out
    list $rc [expr {round([fig $out ts_1])}] [expr {round([fig $out ts_2])}] [expr {round([fig $out ts])}]
} -result {0 76 152 152}
test settle-post-2 {the worst is the same in either order} -body {
    lassign [run $f ts 0.25e-3 1e9 b:1e-6:-0.5 a:1e-6:0.5] rc out
    expr {round([fig $out ts])}
} -result 152
test settle-post-3 {a final value taken from the record's end} -body {
    lassign [run $f ts 0.25e-3 1e9 a:1e-6:end] rc out
    expr {round([fig $out ts])}
} -result 76
test settle-post-9 {a window that ends before the step has settled fails; one long enough passes} -body {
    lassign [run $f ts 0.25e-3 1e9 a:1e-6:end:1.05e-6] rc1 out1
    lassign [run $f ts 0.25e-3 1e9 a:1e-6:end:1.5e-6] rc2 out2
    list $rc1 [string match "*not settled*" $out1] $rc2 [expr {round([fig $out2 ts])}]
} -result {1 1 0 76}
test settle-post-4 {the wrong sign of the final value never settles, and fails} -body {
    lassign [run $f ts 0.25e-3 1e9 b:1e-6:0.5] rc out
    list $rc [string match "*not settled*" $out]
} -result {1 1}
test settle-post-5 {a ringing column fails} -body {
    lassign [run $f ts 1e-3 1e9 c:1e-6:0] rc out
    list $rc [string match "*not settled*" $out]
} -result {1 1}
test settle-post-6 {a missing column fails} -body {
    lassign [run $f ts 1e-3 1e9 z:1e-6:0] rc out
    list $rc [string match "*no column*" $out]
} -result {1 1}
test settle-post-7 {a missing file fails} -body {
    lassign [run /nonexistent ts 1e-3 1e9 a:0:end] rc out
    list $rc [string match "*no file*" $out]
} -result {1 1}
test settle-post-8 {a garbled spec fails} -body {
    lassign [run $f ts 1e-3 1e9 a:1e-6] rc out
    list $rc [string match "*not COLUMN:T0:FINAL*" $out]
} -result {1 1}

cleanupTests
