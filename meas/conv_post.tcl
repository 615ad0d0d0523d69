# ----------------------------------------------------------------------------
# conv_post.tcl  code errors and checks of the conv bench
# ----------------------------------------------------------------------------
# tclsh meas/conv_post.tcl DIR --ch0 "LEVELS" --ch1 "LEVELS"
source [file join [file dirname [file normalize [info script]]] okera_meas.tcl]

proc fail {msg} { puts stderr "conv_post: $msg"; exit 1 }

if {[llength $argv] != 5 || [lindex $argv 1] ne "--ch0" || [lindex $argv 3] ne "--ch1"} {
    fail "usage: conv_post.tcl DIR --ch0 LEVELS --ch1 LEVELS"
}
lassign $argv dir - ch0 - ch1
if {[llength $ch0] != [llength $ch1] || [llength $ch0] == 0} { fail "ch0 and ch1 need one level per frame each" }

if {[catch {
    # --- codes
    set t [okera::read_table [file join $dir conv_wave.txt]]
    set words [okera::record_codes $t]
    set nwords [expr {2 * [llength $ch0]}]
    if {[llength $words] != $nwords} { error "[llength $words] codes for $nwords words" }
    set results {}
    set w 0
    foreach word $words {
        lassign $word ch code
        set frame [expr {$w / 2}]
        set want [expr {$w % 2}]
        incr w
        if {$ch != $want} { error "word $w is channel $ch, not $want" }
        set level [lindex [expr {$ch ? $ch1 : $ch0}] $frame]
        lappend results [list $ch $level $code]
        puts [format "code_ch%d_%s = %d" $ch [string map {. ""} $level] $code]
    }
    set r [okera::code_errors $results]
    foreach e [dict get $r errors] {
        lassign $e ch level err
        puts [format "err_ch%d_%s = %d" $ch [string map {. ""} $level] $err]
    }
    puts "err_lsb = [expr {abs([dict get $r worst])}]"
    puts "offset_lsb = [dict get $r offset]"

    # --- the record
    set time [okera::column $t time]
    set vth 0.9
    foreach n {clk busy yp yn cmp_hi cmp_lo strobe brp brc brn} {
        set col($n) [okera::column $t $n]
    }
    set yd {}
    foreach p $col(yp) n $col(yn) { lappend yd [expr {$p - $n}] }

    # held decision (just before the sequencer's falling edge) against the registered d (after
    # it). The strobe of cycle 10 is the sign decision: no reference follows it (IDLE closes brc)
    # and code_valid rises at that falling edge, so it is counted apart.
    set valids [okera::crossings $time [okera::column $t cvalid] $vth rise]
    set checked 0; set mismatch 0; set signs 0
    foreach tf [okera::crossings $time $col(strobe) $vth fall] {
        if {$tf + 100e-9 > [lindex $time end] || $tf - 30e-9 < 0} continue
        set sign 0
        foreach tv $valids { if {abs($tv - $tf) < 100e-9} { set sign 1 } }
        if {$sign} { incr signs; continue }
        set hi [expr {[okera::value_at $time $col(cmp_hi) [expr {$tf - 30e-9}]] > $vth}]
        set lo [expr {[okera::value_at $time $col(cmp_lo) [expr {$tf - 30e-9}]] > $vth}]
        set on {}
        foreach {name d} {brp 1 brc 0 brn -1} {
            if {[okera::value_at $time $col($name) [expr {$tf + 100e-9}]] > $vth} { lappend on $d }
        }
        if {[llength $on] != 1} { error "[llength $on] reference switches on after the strobe at $tf" }
        set want [expr {$hi ? 1 : ($lo ? 0 : -1)}]
        incr checked
        if {$want != [lindex $on 0]} { incr mismatch }
    }
    if {$checked == 0} { error "no decision found in the record" }
    if {$signs != [llength $words]} { error "$signs sign decisions for [llength $words] words" }
    puts "dec_checked = $checked"
    puts "dec_mismatch = $mismatch"

    # Y in the open-loop gaps (rising to falling clock edge while busy, but for the gap that ends
    # the word): the differential Y left at the end of each gap, which the gap short holds near
    # zero, the largest over the run
    set rises [okera::crossings $time $col(clk) $vth rise]
    set falls [okera::crossings $time $col(clk) $vth fall]
    set worst 0.0; set gaps 0
    set j 0
    foreach tr $rises {
        while {$j < [llength $falls] && [lindex $falls $j] <= $tr} { incr j }
        if {$j >= [llength $falls]} break
        set tf [lindex $falls $j]
        if {$tf - $tr > 600e-9 || [okera::value_at $time $col(busy) $tr] < $vth} continue
        # the gap after cycle 10's P1 ends the word (code_valid rises at its F): nothing follows
        set last 0
        foreach tv $valids { if {abs($tv - $tf) < 100e-9} { set last 1 } }
        if {$last} continue
        set dy [expr {abs([okera::value_at $time $yd [expr {$tf - 20e-9}]])}]
        if {$dy > $worst} { set worst $dy }
        incr gaps
    }
    if {$gaps == 0} { error "no open-loop gap found in the record" }
    puts [format "gap_y_mv = %.4g" [expr {$worst * 1e3}]]

    # Y step over each strobe's first 20 ns (kickback and the gap's own drift together)
    set kick 0.0
    foreach ts [okera::crossings $time $col(strobe) $vth rise] {
        if {$ts - 20e-9 < 0 || $ts + 20e-9 > [lindex $time end]} continue
        set dy [expr {abs([okera::value_at $time $yd [expr {$ts + 20e-9}]] - [okera::value_at $time $yd [expr {$ts - 20e-9}]])}]
        if {$dy > $kick} { set kick $dy }
    }
    puts [format "strobe_dy_mv = %.4g" [expr {$kick * 1e3}]]
} msg]} {
    fail $msg
}
