# ----------------------------------------------------------------------------
# model_bench.tcl  model parameters from block runs, then the model
# ----------------------------------------------------------------------------
# Run by signoff as the model bench's command, from the project's root, once a corner:
# SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST give the run folder, the corner's models
# and the cells. Prints sndr_db (the lower of the sine and the mains wave, noise on) and
# agree_lsb (largest code difference between the model, noise off, and the transistor run
# of the levels), beside each parameter and each step's time.
set root [pwd]
source [file join $root meas okera_meas.tcl]
source [file join $root model model_run.tcl]

proc fail {msg} { puts stderr "model bench: $msg"; exit 1 }

foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists ::env($v)]} { fail "$v is not set" }
}
set dir $::env(SIGNOFF_DIR)

# ---------------------------------------------------------------- decks
# A deck of benches/model as ngspice runs it here: the corner's header and cells, and the
# project's SPICE above the cells in place of its includes.
proc deck {name} {
    global root dir
    set f [open [file join $root benches model $name.sp]]
    set lines [split [read $f] \n]
    close $f
    set out [list "[lindex $lines 0] ($::env(SIGNOFF_CORNER))" \
                 ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\.\./\.\./(spice/\S+)$} $line - rel]} {
            set g [open [file join $root $rel]]
            lappend out "* ---- $rel" [string map [list {$ROOT} $root] [read $g]]
            close $g
        } else {
            lappend out $line
        }
    }
    set path [file join $dir $name.sp]
    set g [open $path w]
    puts $g [join $out \n]
    close $g
    return $path
}

set times {}
proc simulate {name} {
    global dir times
    set path [deck $name]
    set log [file join $dir $name.log]
    set t0 [clock milliseconds]
    set rc [catch {exec ngspice -b $path >& $log} msg]
    dict set times $name [expr {([clock milliseconds] - $t0) / 1000.0}]
    set f [open $log]
    set text [read $f]
    close $f
    if {$rc} { fail "ngspice failed on $name ($log): $msg" }
    foreach pat {{^Error} {[Ee]rror:} {Timestep too small} {simulation interrupted} {doAnalyses: }} {
        if {[regexp -line $pat $text line]} { fail "$name: $line ($log)" }
    }
    return $text
}

# "NAME = number" out of a log, once
proc figure {text name} {
    set n [regexp -all -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
    if {$n != 1 || ![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text - v] || ![string is double -strict $v]} {
        fail "no single figure $name in the log"
    }
    return $v
}

cd $dir

if {[catch {
    # ------------------------------------------------------------ OTA gain over the swing
    set text [simulate ota]
    set gains {}
    foreach k {0 1 2 3 4} {
        if {![regexp -line "^level $k gain (\\S+) dB$" $text - g] || ![string is double -strict $g]} {
            fail "ota: no gain at level $k"
        }
        lappend gains $g
    }
    figure $text gain_db

    # ------------------------------------------------------------ comparator offsets
    set text [simulate comparator]
    foreach n {offset_hi_mv offset_lo_mv offset_mid_mv} {
        set fig($n) [figure $text $n]
        # an offset at the end of its search is out of the search's reach
        set reach [expr {$n eq "offset_mid_mv" ? 79.9 : 299.9}]
        if {abs($fig($n)) > $reach} { fail "comparator: $n = $fig($n) sits at the end of the search" }
    }

    # ------------------------------------------------------------ noise of each sampling
    set text [simulate noise]
    if {[regexp -line {operating point\(s\) off} $text]} { fail "noise: an operating point is off" }
    set noise {}
    foreach k {0 1 2 3 4} {
        if {![regexp -line "^run $k noise (\\S+) uV$" $text - n] || ![string is double -strict $n] || $n <= 0} {
            fail "noise: no figure for run $k"
        }
        lappend noise $n
    }

    # ------------------------------------------------------------ one cycle with set decisions
    set text [simulate cycle]
    set fig(settle_frac) [figure $text settle_frac]
    set fig(settle_err_mv) [figure $text settle_err_mv]
    set post [exec tclsh [file join $root meas strobe_post.tcl] --forced cycle_wave.txt strobes.txt]
    foreach n {ref_err_mv gain_err_pct offset_err_mv cycle_err_mv} { set fig($n) [figure $post $n] }

    # ------------------------------------------------------------ transistor levels
    set text [simulate levels]
    set words [okera::record_codes [okera::read_table levels_wave.txt]]
    set want {0 1 0 1}
    if {[llength $words] != 4} { fail "levels: [llength $words] words, expected 4" }
    foreach w $words ch $want {
        if {[lindex $w 0] != $ch} { fail "levels: words on channels [join $words ,], expected $want" }
    }

    # ------------------------------------------------------------ parameters
    set p [dict create VREF 0.5]
    foreach k {GAIN_N050 GAIN_N025 GAIN_000 GAIN_P025 GAIN_P050} g $gains {
        dict set p $k [expr {pow(10.0, $g / 20.0)}]
    }
    dict set p VOS 0.0
    dict set p OS_HI [expr {$fig(offset_hi_mv) * 1e-3}]
    dict set p OS_LO [expr {$fig(offset_lo_mv) * 1e-3}]
    dict set p OS_SIGN [expr {$fig(offset_mid_mv) * 1e-3}]
    dict set p E_REF [expr {$fig(ref_err_mv) * 1e-3}]
    dict set p E_GAIN [expr {$fig(gain_err_pct) * 1e-2}]
    dict set p E_OFS [expr {$fig(offset_err_mv) * 1e-3}]
    dict set p SETTLE [expr {abs($fig(settle_frac))}]
    dict set p C2_C1 1.0
    dict set p C3_C1 1.0
    dict set p CP_C1 0.33
    foreach k {NOISE_IN NOISE_X NOISE_P1 NOISE_P2 NOISE_P3} n $noise { dict set p $k [expr {$n * 1e-6}] }
    dict set p SEED 1
    model::write_params $p model_params.txt

    # ------------------------------------------------------------ the model
    set t0 [clock milliseconds]
    lassign [model::sndr $p waves] sine mains
    dict set times model_waves [expr {([clock milliseconds] - $t0) / 1000.0}]
    set t0 [clock milliseconds]
    set vin(mid) [expr {0.5 / 1024.0}]
    foreach l {0.12 0.38 0.63 0.88} { set vin($l) [expr {$l - 0.5}] }
    lassign [model::levels $p levels [list [list $vin(0.38) $vin(0.12)] [list $vin(0.88) $vin(0.63)]]] m0 m1
    dict set times model_levels [expr {([clock milliseconds] - $t0) / 1000.0}]
    set model_codes [list [lindex $m0 0] [lindex $m1 0] [lindex $m0 1] [lindex $m1 1]]

    # ------------------------------------------------------------ figures
    foreach k {0 1 2 3 4} g $gains { puts [format "gain_%d_db = %.3f" $k $g] }
    foreach n {offset_hi_mv offset_lo_mv offset_mid_mv ref_err_mv gain_err_pct offset_err_mv
               cycle_err_mv settle_err_mv} {
        puts [format "%s = %.4f" $n $fig($n)]
    }
    puts [format "settle_frac = %.3e" $fig(settle_frac)]
    foreach n {in x p1 p2 p3} v $noise { puts [format "noise_%s_uv = %.2f" $n $v] }
    set agree 0
    foreach w $words m $model_codes name {038 012 088 063} {
        lassign $w ch c
        puts [format "code_%s_ch%d = %d" $name $ch $c]
        puts [format "model_%s_ch%d = %d" $name $ch $m]
        set agree [expr {max($agree, abs($m - $c))}]
    }
    puts [format "sndr_sine_db = %.3f" $sine]
    puts [format "sndr_mains_db = %.3f" $mains]
    puts [format "sndr_db = %.3f" [expr {min($sine, $mains)}]]
    puts "agree_lsb = $agree"
    set total 0.0
    dict for {k v} $times {
        puts [format "time_%s_s = %.1f" $k $v]
        set total [expr {$total + $v}]
    }
    puts [format "time_s = %.1f" $total]
} msg]} {
    fail $msg
}
