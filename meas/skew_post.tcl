# ----------------------------------------------------------------------------
# skew_post.tcl  code moves between the skew bench's converters
# ----------------------------------------------------------------------------
# tclsh meas/skew_post.tcl FILE WORDS
source [file join [file dirname [file normalize [info script]]] okera_meas.tcl]

if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 1]]} {
    puts stderr "usage: skew_post.tcl FILE WORDS"
    exit 1
}
lassign $argv file nwords
if {[catch {
    set t [okera::read_table $file]
    set a [okera::record_codes $t a_]
    set b [okera::record_codes $t b_]
    if {[llength $a] != $nwords || [llength $b] != $nwords} {
        error "[llength $a] and [llength $b] words for $nwords"
    }
    set move 0
    set k 0
    foreach wa $a wb $b {
        incr k
        lassign $wa cha codea
        lassign $wb chb codeb
        if {$cha != $chb} { error "word $k is channel $cha in a_ and $chb in b_" }
        puts "code_a_$k = $codea"
        puts "code_b_$k = $codeb"
        set m [expr {abs($codeb - $codea)}]
        if {$m > $move} { set move $m }
    }
    puts "move_lsb = $move"
} msg]} {
    puts stderr "skew_post: $msg"
    exit 1
}
