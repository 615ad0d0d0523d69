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

# A failure stops the decks still running, then exits non-zero.
proc fail {msg} {
    puts stderr "model bench: $msg"
    if {[info exists ::started]} {
        dict for {name run} $::started { catch {exec kill {*}[pid [lindex $run 1]]} }
    }
    exit 1
}

foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists ::env($v)]} { fail "$v is not set" }
}
set dir $::env(SIGNOFF_DIR)

# ---------------------------------------------------------------- decks
# A deck of benches/model as ngspice runs it here: the corner's header and cells, the project's
# SPICE above the cells in place of its includes, the values in params on its .param lines, and
# its waveform file SRC_wave.txt renamed NAME_wave.txt.
proc deck {name src {params {}}} {
    global root dir
    set f [open [file join $root benches model $src.sp]]
    set lines [split [read $f] \n]
    close $f
    set out [list "[lindex $lines 0] ($::env(SIGNOFF_CORNER))" \
                 ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    set unset [dict keys $params]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\.\./\.\./(spice/\S+)$} $line - rel]} {
            set g [open [file join $root $rel]]
            lappend out "* ---- $rel" [string map [list {$ROOT} $root] [read $g]]
            close $g
        } elseif {[regexp {^\.param\s} $line] && [dict size $params]} {
            set pairs {}
            foreach pair [lrange $line 1 end] {
                lassign [split $pair =] k v
                if {[dict exists $params $k]} {
                    set v [dict get $params $k]
                    set unset [lsearch -all -inline -not -exact $unset $k]
                }
                lappend pairs $k=$v
            }
            lappend out ".param [join $pairs]"
        } else {
            lappend out [string map [list ${src}_wave.txt ${name}_wave.txt] $line]
        }
    }
    if {[llength $unset]} { fail "$src.sp has no .param [join $unset {, }]" }
    set path [file join $dir $name.sp]
    set g [open $path w]
    puts $g [join $out \n]
    close $g
    return $path
}

# The decks run side by side, one ngspice process (one thread) each: launch starts one on a
# pipe to its input, which batch mode leaves unread, and finish closes the pipe, which waits
# for the process and reports its exit status, then checks its log and returns the log's text.
set times {}
set started {}
proc launch {name {src {}} {params {}}} {
    global dir started
    if {$src eq {}} { set src $name }
    set path [deck $name $src $params]
    set log [file join $dir $name.log]
    dict set started $name [list [clock milliseconds] \
        [open |[list ngspice -b $path >& $log] w]]
}
proc finish {name} {
    global dir times started
    lassign [dict get $started $name] t0 ch
    set rc [catch {close $ch} msg]
    dict unset started $name
    set log [file join $dir $name.log]
    # the run's time ends at its log's last write (to the second), not when finish came to it
    dict set times $name [expr {max(0.0, [file mtime $log] - $t0 / 1000.0)}]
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
set t_bench [clock milliseconds]

if {[catch {
    # the two frames of the levels first: they take longest, and run on while the model runs
    launch levels_1 levels {lev0 0.38 lev1 0.12}
    launch levels_2 levels {lev0 0.88 lev1 0.63}
    foreach name {comparator cycle ota noise} { launch $name }

    # ------------------------------------------------------------ OTA gain over the swing
    set text [finish ota]
    set gains {}
    foreach k {0 1 2 3 4} {
        if {![regexp -line "^level $k gain (\\S+) dB$" $text - g] || ![string is double -strict $g]} {
            fail "ota: no gain at level $k"
        }
        lappend gains $g
    }
    figure $text gain_db

    # ------------------------------------------------------------ comparator offsets
    set text [finish comparator]
    foreach n {offset_hi_mv offset_lo_mv offset_mid_mv} {
        set fig($n) [figure $text $n]
        # an offset at the end of its search is out of the search's reach
        set reach [expr {$n eq "offset_mid_mv" ? 79.9 : 299.9}]
        if {abs($fig($n)) > $reach} { fail "comparator: $n = $fig($n) sits at the end of the search" }
    }

    # ------------------------------------------------------------ noise of each sampling
    set text [finish noise]
    if {[regexp -line {operating point\(s\) off} $text]} { fail "noise: an operating point is off" }
    set noise {}
    foreach k {0 1 2 3 4} {
        if {![regexp -line "^run $k noise (\\S+) uV$" $text - n] || ![string is double -strict $n] || $n <= 0} {
            fail "noise: no figure for run $k"
        }
        lappend noise $n
    }

    # ------------------------------------------------------------ one cycle with set decisions
    set text [finish cycle]
    set fig(settle_frac) [figure $text settle_frac]
    set fig(settle_err_mv) [figure $text settle_err_mv]
    set post [exec tclsh [file join $root meas strobe_post.tcl] --forced cycle_wave.txt strobes.txt]
    foreach n {ref_err_mv gain_err_pct offset_err_mv cycle_err_mv} { set fig($n) [figure $post $n] }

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

    # ------------------------------------------------------------ transistor levels
    set words {}
    foreach run {levels_1 levels_2} {
        finish $run
        set w [okera::record_codes [okera::read_table ${run}_wave.txt]]
        if {[llength $w] != 2 || [lindex $w 0 0] != 0 || [lindex $w 1 0] != 1} {
            fail "$run: words on channels [join $w ,], expected one on ch0, then one on ch1"
        }
        lappend words {*}$w
    }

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
    dict for {k v} $times { puts [format "time_%s_s = %.1f" $k $v] }
    puts [format "time_s = %.1f" [expr {([clock milliseconds] - $t_bench) / 1000.0}]]
} msg]} {
    fail $msg
}
