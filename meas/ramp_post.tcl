# ----------------------------------------------------------------------------
# ramp_post.tcl  codes of the ramp bench against their levels
# ----------------------------------------------------------------------------
# tclsh meas/ramp_post.tcl RECORD LEVELS
source [file join [file dirname [file normalize [info script]]] okera_meas.tcl]

proc fail {msg} { puts stderr "ramp_post: $msg"; exit 1 }
if {[llength $argv] != 2} { fail "usage: ramp_post.tcl RECORD LEVELS" }
lassign $argv record_file levels_file

if {[catch {
    set levels {}
    set f [open $levels_file r]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![string is double -strict $line]} { close $f; error "'$line' in $levels_file is no level" }
        lappend levels $line
    }
    close $f
    set words [okera::record_codes [okera::read_table $record_file]]
    if {[llength $words] != [llength $levels]} { error "[llength $words] codes for [llength $levels] levels" }

    # the ideal code of a level: floor(Vin/LSB) + 512
    set lsb [expr {2.0 * $okera::vref / 1024}]
    set misses 0
    set worst 0
    set k 0
    foreach w $words v $levels {
        lassign $w ch code
        if {$ch != $k % 2} { error "word [expr {$k + 1}] is channel $ch" }
        set want [expr {int(floor($v / $lsb)) + 512}]
        set err [expr {$code - $want}]
        if {$err != 0} { incr misses }
        if {abs($err) > abs($worst)} { set worst $err }
        puts [format "word_%02d = %.6f %d %d %+d" [incr k] $v $code $want $err]
    }
    puts "words = $k"
    puts "misses = $misses"
    puts "worst_err_lsb = $worst"
} msg]} {
    fail $msg
}
