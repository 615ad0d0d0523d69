# ----------------------------------------------------------------------------
# strobe_post.tcl  decisions and residue transfer of a converter run
# ----------------------------------------------------------------------------
# tclsh meas/strobe_post.tcl [--nper N] [--forced] RECORD STROBES[:PREFIX] ...
source [file join [file dirname [file normalize [info script]]] okera_meas.tcl]

proc fail {msg} { puts stderr "strobe_post: $msg"; exit 1 }

set nper 10
set forced 0
while {[string match --* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        --nper {
            set nper [lindex $argv 1]
            set argv [lrange $argv 2 end]
            if {![string is integer -strict $nper] || $nper < 2} { fail "--nper needs an integer of at least 2" }
        }
        --forced {
            # decisions set by the bench: no comparator to judge, the transfer alone
            set forced 1
            set argv [lrange $argv 1 end]
        }
        default { fail "unknown option [lindex $argv 0]" }
    }
}
if {[llength $argv] < 2} { fail "usage: strobe_post.tcl \[--nper N\] \[--forced\] RECORD STROBES\[:PREFIX\] ..." }

# A decision is wrong only when Y sits this far past its threshold at the strobe.
set margin 0.020

if {[catch {
    set record [okera::read_table [lindex $argv 0]]
    set totals {unresolved 0 wrong_decisions 0 cycle_err_mv 0.0}
    set many [expr {[llength $argv] > 2}]
    foreach spec [lrange $argv 1 end] {
        set prefix ""
        regexp {^(.*):([A-Za-z0-9_]*)$} $spec - spec prefix
        set strobes [okera::strobe_table $spec]

        # the converter's own columns, under the names the procedures read
        set rec [dict create time [okera::column $record time]]
        foreach c {brp brc brn cmp_hi cvalid} { dict set rec $c [okera::column $record $prefix$c] }

        set decisions [okera::strobe_decisions $strobes $rec $nper]
        set errors [okera::cycle_errors $decisions $okera::vref $nper]
        lassign [okera::fit_cycle_errors $errors] c0 c1 c2
        set worst 0.0
        foreach e $errors { set worst [expr {max($worst, abs([lindex $e 2]))}] }

        set name [expr {$many ? $prefix : ""}]
        set unres [okera::unresolved $strobes]
        set wrong [okera::wrong_decisions $decisions $okera::vref $margin $nper]
        puts "${name}strobes = [llength $decisions]"
        if {!$forced} {
            puts "${name}unresolved = $unres"
            puts "${name}wrong_decisions = $wrong"
        }
        puts [format "%scycle_err_mv = %.4f" $name [expr {$worst * 1e3}]]
        puts [format "%sref_err_mv = %.4f" $name [expr {$c2 * 1e3}]]
        puts [format "%sgain_err_pct = %.4f" $name [expr {$c1 * 100.0}]]
        puts [format "%soffset_err_mv = %.4f" $name [expr {$c0 * 1e3}]]
        dict incr totals unresolved $unres
        dict incr totals wrong_decisions $wrong
        dict set totals cycle_err_mv [expr {max([dict get $totals cycle_err_mv], $worst * 1e3)}]
    }
    if {$many} {
        if {!$forced} {
            puts "unresolved = [dict get $totals unresolved]"
            puts "wrong_decisions = [dict get $totals wrong_decisions]"
        }
        puts [format "cycle_err_mv = %.4f" [dict get $totals cycle_err_mv]]
    }
} msg]} {
    fail $msg
}
