# ----------------------------------------------------------------------------
# compare_runs.tcl  two converter runs of one deck, word by word
# ----------------------------------------------------------------------------
# tclsh meas/compare_runs.tcl DIR_A DIR_B
source [file join [file dirname [file normalize [info script]]] okera_meas.tcl]

proc fail {msg} { puts stderr "compare_runs: $msg"; exit 1 }
if {[llength $argv] != 2} { fail "usage: compare_runs.tcl DIR_A DIR_B" }

# codes, registered decisions and cycle errors of one run folder
proc run_of {dir} {
    set record [okera::read_table [file join $dir conv_wave.txt]]
    set strobes [okera::strobe_table [file join $dir strobes.txt]]
    set decisions [okera::strobe_decisions $strobes $record]
    return [list [okera::record_codes $record] $decisions [okera::cycle_errors $decisions $okera::vref]]
}

if {[catch {
    lassign [run_of [lindex $argv 0]] codes_a dec_a err_a
    lassign [run_of [lindex $argv 1]] codes_b dec_b err_b
    if {[llength $codes_a] != [llength $codes_b]} { error "[llength $codes_a] and [llength $codes_b] words" }
    if {[llength $dec_a] != [llength $dec_b]} { error "[llength $dec_a] and [llength $dec_b] strobes" }

    set k 0
    set code_diff 0
    foreach wa $codes_a wb $codes_b {
        incr k
        lassign $wa cha ca
        lassign $wb chb cb
        if {$cha != $chb} { error "word $k is channel $cha in one run and $chb in the other" }
        puts "word_$k = $ca $cb"
        set code_diff [expr {max($code_diff, abs($ca - $cb))}]
    }
    set dec_diff 0
    foreach da $dec_a db $dec_b { if {[lindex $da 2] != [lindex $db 2]} { incr dec_diff } }
    set err_diff 0.0
    foreach ea $err_a eb $err_b { set err_diff [expr {max($err_diff, abs([lindex $ea 2] - [lindex $eb 2]))}] }
    # residue differences also referred to the input: cycle k's residue carries 2^(k-1)
    set y_diff 0.0
    set in_diff 0.0
    set lsb [expr {2.0 * $okera::vref / 1024.0}]
    foreach da $dec_a db $dec_b {
        lassign $da cycle ya
        set dy [expr {abs($ya - [lindex $db 1])}]
        set y_diff [expr {max($y_diff, $dy)}]
        set in_diff [expr {max($in_diff, $dy / (2.0 ** ($cycle - 1)) / $lsb)}]
    }

    puts "code_diff_lsb = $code_diff"
    puts "decision_diff = $dec_diff"
    puts "strobes_compared = [llength $dec_a]"
    puts [format "residue_diff_mv = %.4f" [expr {$y_diff * 1e3}]]
    puts [format "residue_diff_lsb = %.4f" $in_diff]
    puts [format "cycle_err_diff_mv = %.4f" [expr {$err_diff * 1e3}]]
} msg]} {
    fail $msg
}
