# ----------------------------------------------------------------------------
# skew_post.test  tests of skew_post.tcl
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
set script [file join [file dirname [file normalize [info script]]] .. skew_post.tcl]

# Words of two converters: word k valid from 1 + 2 k us for 0.5 us, code set 0.3 us before.
proc record {wa wb} {
    set names {time}
    foreach p {a_ b_} { foreach n {cvalid cch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9} { lappend names $p$n } }
    set out "[join $names]\n"
    set n [expr {max([llength $wa], [llength $wb])}]
    for {set i 0} {$i <= 40 * $n + 40} {incr i} {
        set us [expr {$i * 0.05}]
        set row [format %.9e [expr {$us * 1e-6}]]
        foreach words [list $wa $wb] {
            set k [expr {int(floor(($us - 0.7) / 2.0))}]
            set ch 0; set code 0; set valid 0
            if {$k >= 0 && $k < [llength $words]} {
                lassign [lindex $words $k] ch code
                set within [expr {$us - 1.0 - 2.0 * $k}]
                if {$within >= 0 && $within < 0.5} { set valid 1.8 }
            }
            append row " $valid [expr {$ch ? 1.8 : 0}]"
            for {set b 0} {$b < 10} {incr b} { append row " [expr {($code >> $b) & 1 ? 1.8 : 0}]" }
        }
        append out "$row\n"
    }
    return $out
}
proc run {text nwords} {
    set f [makeFile $text rec[incr ::n].txt]
    set rc [catch {exec tclsh $::script $f $nwords 2>@1} out]
    list $rc $out
}
proc fig {out name} {
    if {![regexp -line "^$name = (\\S+)$" $out - v]} { return none }
    return $v
}
set n 0

test skew-1 {equal codes move nothing} -body {
    lassign [run [record {{0 512} {1 122}} {{0 512} {1 122}}] 2] rc out
    list $rc [fig $out move_lsb] [fig $out code_b_2]
} -result {0 0 122}
test skew-2 {the largest move, up or down, in either order} -body {
    lassign [run [record {{0 512} {1 122} {0 901}} {{0 513} {1 120} {0 901}}] 3] rc1 out1
    lassign [run [record {{0 512} {1 122} {0 901}} {{0 510} {1 123} {0 901}}] 3] rc2 out2
    list [fig $out1 move_lsb] [fig $out2 move_lsb]
} -result {2 2}
test skew-3 {a missing word fails} -body {
    lassign [run [record {{0 512} {1 122}} {{0 512}}] 2] rc out
    list $rc [string match "*2 and 1 words for 2*" $out]
} -result {1 1}
test skew-4 {different channels fail} -body {
    lassign [run [record {{0 512}} {{1 512}}] 1] rc out
    list $rc [string match "*channel 0 in a_ and 1 in b_*" $out]
} -result {1 1}
test skew-5 {a garbled record fails} -body {
    lassign [run [string map {" 1.8 " " 1,8 "} [record {{0 512}} {{0 512}}]] 1] rc out
    list $rc [string match "*no number*" $out]
} -result {1 1}
test skew-6 {a missing file fails} -body {
    set rc [catch {exec tclsh $::script /nonexistent 1 2>@1} out]
    list $rc [string match "*no file*" $out]
} -result {1 1}

cleanupTests
