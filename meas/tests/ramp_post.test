# ----------------------------------------------------------------------------
# ramp_post.test  tests of ramp_post.tcl
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
set script [file join [file dirname [file normalize [info script]]] .. ramp_post.tcl]

# A record of the given words, each valid 0.5 us at 2 + 2k us, channels alternating.
proc record {codes} {
    set out "time cvalid cch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9\n"
    for {set i 0} {$i <= 100 * [llength $codes] + 200} {incr i} {
        set t [expr {$i * 20e-9}]
        set k [expr {int(floor(($t * 1e6 - 1.0) / 2.0))}]
        set valid 0; set code 0; set ch 0
        if {$k >= 0 && $k < [llength $codes]} {
            set code [lindex $codes $k]; set ch [expr {$k % 2}]
            set within [expr {$t * 1e6 - 2.0 - 2.0 * $k}]
            if {$within >= 0 && $within < 0.5} { set valid 1.8 }
        }
        append out "$t $valid [expr {$ch ? 1.8 : 0}]"
        for {set b 0} {$b < 10} {incr b} { append out " [expr {($code >> $b) & 1 ? 1.8 : 0}]" }
        append out "\n"
    }
    return $out
}
proc run {codes levels} {
    set r [makeFile [record $codes] r[incr ::n].txt]
    set l [makeFile "# levels\n[join $levels \n]\n" l$::n.txt]
    set rc [catch {exec tclsh $::script $r $l 2>@1} out]
    return [list $rc $out]
}
proc fig {out name} {
    if {![regexp -line "^$name = (\\S+)$" $out - v]} { return "none" }
    return $v
}
set n 0
set lsb [expr {1.0 / 1024}]
set levels [list [expr {-500.5 * $lsb}] [expr {-0.5 * $lsb}] [expr {0.5 * $lsb}] [expr {300.5 * $lsb}]]

test ramp-1 {ideal codes: floor(Vin/LSB) + 512 everywhere, no miss} -body {
    lassign [run {11 511 512 812} $levels] rc out
    list $rc [fig $out misses] [fig $out worst_err_lsb] [fig $out words]
} -result {0 0 0 4}
test ramp-2 {misses counted, the worst kept with its sign, in either order} -body {
    lassign [run {13 511 511 812} $levels] rc1 out1
    lassign [run {11 510 512 815} $levels] rc2 out2
    list $rc1 [fig $out1 misses] [fig $out1 worst_err_lsb] $rc2 [fig $out2 misses] [fig $out2 worst_err_lsb]
} -result {0 2 2 0 2 3}
test ramp-3 {a word too few fails} -body {
    lassign [run {11 511 512} $levels] rc out
    list $rc [string match *3\ codes\ for\ 4* $out]
} -result {1 1}
test ramp-4 {a garbled level fails} -body {
    lassign [run {11 511 512 812} [list 0.1 x 0.2 0.3]] rc out
    list $rc [string match *no\ level* $out]
} -result {1 1}

cleanupTests
