# ----------------------------------------------------------------------------
# settle_post.tcl  settling times in a wrdata record
# ----------------------------------------------------------------------------
# tclsh meas/settle_post.tcl FILE NAME TOL SCALE COLUMN:T0:FINAL[:T1] ...
source [file join [file dirname [file normalize [info script]]] okera_meas.tcl]

if {[llength $argv] < 5} {
    puts stderr "usage: settle_post.tcl FILE NAME TOL SCALE COLUMN:T0:FINAL ..."
    exit 1
}
lassign $argv file name tol scale
if {[catch {
    if {![string is double -strict $tol] || ![string is double -strict $scale]} { error "TOL and SCALE must be numbers" }
    set t [okera::read_table $file]
    set time [okera::column $t time]
    set worst ""
    set k 0
    foreach spec [lrange $argv 4 end] {
        set parts [split $spec :]
        if {[llength $parts] ni {3 4}} { error "'$spec' is not COLUMN:T0:FINAL\[:T1\]" }
        lassign $parts col t0 final t1
        set v [okera::column $t $col]
        if {$t1 eq ""} { set t1 [lindex $time end] }
        if {![string is double -strict $t0] || ![string is double -strict $t1] || $t1 <= $t0} { error "'$spec' has no window" }
        set tw {}; set vw {}
        foreach tt $time vv $v { if {$tt <= $t1} { lappend tw $tt; lappend vw $vv } }
        if {$final eq "end"} { set final [lindex $vw end] }
        if {![string is double -strict $final]} { error "'$spec' has no number for FINAL" }
        set ts [okera::settle_time $tw $vw $t0 $final $tol]
        puts [format "%s_%d = %.6g" $name [incr k] [expr {$ts * $scale}]]
        if {$worst eq "" || $ts > $worst} { set worst $ts }
    }
    puts [format "%s = %.6g" $name [expr {$worst * $scale}]]
} msg]} {
    puts stderr "settle_post: $msg"
    exit 1
}
