# ----------------------------------------------------------------------------
# linearity.test  INL and DNL on made-up ramps
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. linearity.tcl]
set script [file join [file dirname [file normalize [info script]]] .. linearity.tcl]

# a ramp in steps of 1/8 LSB over the whole range, through a transfer from vin to code
proc ramp {transfer} {
    set rows {}
    for {set i -4200} {$i <= 4200} {incr i} {
        set v [expr {($i + 0.5) / 8.0 / 1024.0}]
        lappend rows [list $v [apply $transfer $v]]
    }
    return $rows
}
set ideal {{v} { expr {max(0, min(1023, int(floor($v * 1024)) + 512))} }}

proc write {name rows} {
    set path [makeFile {} $name]
    set f [open $path w]
    foreach r $rows { puts $f [join $r " "] }
    close $f
    return $path
}

test ideal {the ideal converter has no INL or DNL} -body {
    set t [linearity::inl_dnl [ramp $ideal]]
    list [llength $t] [linearity::worst $t 1] [linearity::worst $t 2]
} -result {1022 0.0 0.0}

test wide-code {code 600 half an LSB wide at its top: DNL +0.5 there, -0.5 above, INL +0.5 at 601} -body {
    set t [linearity::inl_dnl [ramp {{v} {
        set c [expr {int(floor($v * 1024)) + 512}]
        if {$c == 601 && $v * 1024 < 89.5} { set c 600 }
        expr {max(0, min(1023, $c))}
    }}]]
    list [lindex $t 599] [lindex $t 600]
} -result {{600 0.0 0.5} {601 0.5 -0.5}}

test missing-code {a skipped code has DNL -1, and the code above it +1} -body {
    set t [linearity::inl_dnl [ramp {{v} {
        set c [expr {int(floor($v * 1024)) + 512}]
        if {$c == 300} { set c 301 }
        expr {max(0, min(1023, $c))}
    }}]]
    list [lindex $t 298 2] [lindex $t 299 2] [lindex $t 300 2]
} -result {0.0 -1.0 1.0}

test gain-sign {a transfer 1 % steep shows INL of the right sign at both ends} -body {
    set t [linearity::inl_dnl [ramp {{v} { expr {max(0, min(1023, int(floor($v * 1.01 * 1024)) + 512))} }}]]
    list [expr {[lindex $t 9 1] > 4.5}] [expr {[lindex $t end-9 1] < -4.5}]
} -result {1 1}

test worst-order {the worst is the largest magnitude, whichever comes first} -body {
    list [linearity::worst {{1 0.2 0} {2 -0.7 0} {3 0.5 0}} 1] [linearity::worst {{1 0.5 0} {2 -0.7 0} {3 0.2 0}} 1]
} -result {-0.7 -0.7}

test short-ramp {a ramp that misses the range's ends fails} -body {
    linearity::inl_dnl [lrange [ramp $ideal] 400 end-400]
} -returnCodes error -match glob -result {*does not cross*}

test file-missing {a missing ramp fails} -body {
    linearity::read_ramp /nonexistent/ramp.txt
} -returnCodes error -match glob -result {cannot read*}

test file-garbled {a garbled line fails} -body {
    linearity::read_ramp [write bad.txt {{0.1 5} {0.2 x6}}]
} -returnCodes error -match glob -result {*bad ramp line*}

test file-falling {an input that falls fails} -body {
    linearity::read_ramp [write fall.txt {{0.2 5} {0.1 6}}]
} -returnCodes error -match glob -result {*does not rise*}

test command-line {the command prints inl_lsb and dnl_lsb} -body {
    exec tclsh $script [write r.txt [ramp $ideal]]
} -result "inl_lsb = 0.000\ndnl_lsb = 0.000"

cleanupTests
