# ----------------------------------------------------------------------------
# okera_meas.tcl  measurement procedures shared by the post scripts
# ----------------------------------------------------------------------------
# Every procedure fails on a missing, empty or garbled input; none returns a default.
package require Tcl 8.6
package provide okera_meas 1.0

namespace eval okera {
    # Bench constants (specification, Definitions): Vref = vrefp - vrefn, 10 bits.
    variable vref 0.5
    variable nbits 10
}

# A table written by ngspice's wrdata with wr_vecnames and wr_singlescale set:
# one header line of names, then rows of numbers. Returns a dict name -> list of values.
proc okera::read_table {path} {
    if {![file readable $path]} { error "read_table: no file $path" }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] < 2} { error "read_table: $path has no data rows" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} { error "read_table: $path has no header" }
    foreach n $names { dict set table $n {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "read_table: $path line $row has [llength $words] values for [llength $names] names"
        }
        foreach n $names w $words {
            if {![string is double -strict $w]} { error "read_table: $path line $row: '$w' is no number" }
            dict lappend table $n $w
        }
    }
    return $table
}

proc okera::column {table name} {
    if {![dict exists $table $name]} { error "column: no column '$name' (have: [dict keys $table])" }
    return [dict get $table $name]
}

# Times where v crosses level in direction rise or fall, by linear interpolation.
proc okera::crossings {t v level dir} {
    if {$dir ni {rise fall}} { error "crossings: direction '$dir' is neither rise nor fall" }
    if {[llength $t] != [llength $v] || [llength $t] < 2} { error "crossings: need two equal lists of at least two points" }
    set out {}
    set t0 [lindex $t 0]; set v0 [lindex $v 0]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        set up [expr {$v0 < $level && $v1 >= $level}]
        set down [expr {$v0 > $level && $v1 <= $level}]
        if {($dir eq "rise" && $up) || ($dir eq "fall" && $down)} {
            lappend out [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        }
        set t0 $t1; set v0 $v1
    }
    return $out
}

# v at time tx by linear interpolation; tx must lie inside the record.
proc okera::value_at {t v tx} {
    if {[llength $t] != [llength $v] || [llength $t] < 2} { error "value_at: need two equal lists of at least two points" }
    if {$tx < [lindex $t 0] || $tx > [lindex $t end]} { error "value_at: time $tx lies outside the record" }
    set t0 [lindex $t 0]; set v0 [lindex $v 0]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        if {$tx <= $t1} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($tx - $t0) / double($t1 - $t0)}]
        }
        set t0 $t1; set v0 $v1
    }
    return [lindex $v end]
}

# Mean of v between t1 and t2 (trapezoids over the samples inside, ends interpolated).
proc okera::mean_between {t v t1 t2} {
    if {$t2 <= $t1} { error "mean_between: empty window $t1 .. $t2" }
    set pts [list [list $t1 [value_at $t $v $t1]]]
    foreach tt $t vv $v { if {$tt > $t1 && $tt < $t2} { lappend pts [list $tt $vv] } }
    lappend pts [list $t2 [value_at $t $v $t2]]
    set area 0.0
    lassign [lindex $pts 0] ta va
    foreach p [lrange $pts 1 end] {
        lassign $p tb vb
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
        set ta $tb; set va $vb
    }
    return [expr {$area / ($t2 - $t1)}]
}

# A code from its bit waveforms (LSB first) at time tx: a bit is 1 above vth.
proc okera::code_at {t bits tx vth} {
    set code 0
    set weight 1
    foreach b $bits {
        if {[value_at $t $b $tx] > $vth} { incr code $weight }
        set weight [expr {$weight * 2}]
    }
    return $code
}

# x of the specification's code-error definition for a differential input vin (volts).
proc okera::ideal_x {vin} {
    variable vref
    variable nbits
    return [expr {(1 << $nbits) * ($vin + $vref) / (2.0 * $vref) - 0.5}]
}

# The specification's level: vin = (f - 0.5) * 1 V, or mid-scale (+0.5 LSB) for "mid".
proc okera::level_vin {level} {
    variable vref
    variable nbits
    if {$level eq "mid"} { return [expr {0.5 * 2.0 * $vref / (1 << $nbits)}] }
    if {![string is double -strict $level] || $level <= 0 || $level >= 1} { error "level_vin: '$level' is no level" }
    return [expr {($level - 0.5) * 1.0}]
}

# The value of largest magnitude, sign kept; an empty list is an error.
proc okera::worst_abs {values} {
    if {[llength $values] == 0} { error "worst_abs: no values" }
    set w [lindex $values 0]
    foreach x $values { if {abs($x) > abs($w)} { set w $x } }
    return $w
}

# Code errors of a conversion run. results: list of {channel level code}, with one "mid" per
# channel. Each error is (code - round(x)) - (code_mid - 512) against that channel's own mid.
# Returns a dict: errors {channel level error ...}, worst (largest magnitude, signed),
# offset (the mid-scale offset of largest magnitude, signed, untrimmed).
proc okera::code_errors {results} {
    variable nbits
    set half [expr {1 << ($nbits - 1)}]
    set mids [dict create]
    foreach r $results {
        if {[llength $r] != 3} { error "code_errors: '$r' is not {channel level code}" }
        lassign $r ch level code
        if {![string is integer -strict $code]} { error "code_errors: code '$code' is no integer" }
        if {$level eq "mid"} {
            if {[dict exists $mids $ch]} { error "code_errors: channel $ch has two mid-scale codes" }
            dict set mids $ch $code
        }
    }
    set errors {}
    set all {}
    foreach r $results {
        lassign $r ch level code
        if {$level eq "mid"} continue
        if {![dict exists $mids $ch]} { error "code_errors: channel $ch has no mid-scale code" }
        set x [ideal_x [level_vin $level]]
        set e [expr {($code - round($x)) - ([dict get $mids $ch] - $half)}]
        lappend errors [list $ch $level $e]
        lappend all $e
    }
    if {[llength $all] == 0} { error "code_errors: no level besides mid-scale" }
    set offsets {}
    dict for {ch m} $mids { lappend offsets [expr {$m - $half}] }
    return [dict create errors $errors worst [worst_abs $all] offset [worst_abs $offsets]]
}

# Time from t0 until v stays within tol of final to the end of the record. The record must
# show it inside the band for at least the last tenth of the time after t0; a waveform still
# leaving the band near the end has not settled.
proc okera::settle_time {t v t0 final tol} {
    if {$tol <= 0} { error "settle_time: tolerance must be positive" }
    set last_out ""
    set seen 0
    foreach tt $t vv $v {
        if {$tt < $t0} continue
        incr seen
        if {abs($vv - $final) > $tol} { set last_out $tt }
    }
    if {$seen < 2} { error "settle_time: no record after $t0" }
    if {$last_out eq ""} { return 0.0 }
    set tend [lindex $t end]
    if {$last_out >= $tend || $tend - $last_out < 0.1 * ($tend - $t0)} {
        error "settle_time: not settled by the end of the record"
    }
    # Interpolate where the last excursion re-enters the band.
    set i [lsearch -exact -real $t $last_out]
    set ta [lindex $t $i]; set va [lindex $v $i]
    set tb [lindex $t [expr {$i + 1}]]; set vb [lindex $v [expr {$i + 1}]]
    set edge [expr {$va > $final ? $final + $tol : $final - $tol}]
    set tx [expr {$vb == $va ? $tb : $ta + ($edge - $va) * ($tb - $ta) / double($vb - $va)}]
    return [expr {$tx - $t0}]
}

# Phase margin from a loop gain: frequencies, gain in dB, phase in degrees (unwrapped, starting
# near 0 for a negative-feedback loop written as -T). At the first 0 dB crossing, 180 + phase.
proc okera::phase_margin {f gdb ph} {
    if {[llength $f] != [llength $gdb] || [llength $f] != [llength $ph] || [llength $f] < 2} {
        error "phase_margin: need three equal lists of at least two points"
    }
    set x [crossings $f $gdb 0.0 fall]
    if {[llength $x] == 0} { error "phase_margin: the loop gain never falls through 0 dB" }
    set fc [lindex $x 0]
    return [expr {180.0 + [value_at $f $ph $fc]}]
}

# The words of a record: at each rising edge of PREFIXcvalid, the code on PREFIXc0..PREFIXc9
# and the channel on PREFIXcch, read DELAY after the edge. Returns a list of {channel code}.
proc okera::record_codes {table {prefix ""} {vth 0.9} {delay 300e-9}} {
    set time [column $table time]
    set bits {}
    for {set i 0} {$i < 10} {incr i} { lappend bits [column $table ${prefix}c$i] }
    set cch [column $table ${prefix}cch]
    set words {}
    foreach tv [crossings $time [column $table ${prefix}cvalid] $vth rise] {
        set ts [expr {$tv + $delay}]
        if {$ts > [lindex $time end]} { error "record_codes: the record ends before the word at $tv can be read" }
        lappend words [list [expr {[value_at $time $cch $ts] > $vth}] [code_at $time $bits $ts $vth]]
    }
    if {[llength $words] == 0} { error "record_codes: no word in the record" }
    return $words
}

# ---------------------------------------------------------------- decisions and residues
# A strobe table, written by a converter deck (one row a strobe, in time order): ts (strobe
# rise), yd (differential Y just before it), half (vdda/2), and the highest level that each
# StrongARM node of comparators hi and lo reached in its evaluation window (hi_p hi_n lo_p lo_n).
proc okera::strobe_table {path} {
    set t [read_table $path]
    foreach c {ts yd half hi_p hi_n lo_p lo_n} { column $t $c }
    set ts [column $t ts]
    foreach a [lrange $ts 0 end-1] b [lrange $ts 1 end] {
        if {$b <= $a} { error "strobe_table: $path is not in time order ($a, $b)" }
    }
    return $t
}

# Comparator evaluations where neither StrongARM node crossed vdda/2 in the window.
proc okera::unresolved {strobes} {
    set n 0
    foreach h [column $strobes half] hp [column $strobes hi_p] hn [column $strobes hi_n] \
            lp [column $strobes lo_p] ln [column $strobes lo_n] {
        if {$hp < $h && $hn < $h} { incr n }
        if {$lp < $h && $ln < $h} { incr n }
    }
    return $n
}

# The decision of every strobe, as {cycle y d}: words of NPER strobes, the last a sign
# decision. Cycles 1 .. NPER-1 take the registered d from the reference enables (brp, brc, brn
# in the record) 600 ns after the strobe rises, the sign takes comparator hi's held output
# 470 ns after it (just before the falling edge that registers it). Each sign strobe must be
# followed by a rising code_valid within 400-600 ns, and no other strobe may be.
proc okera::strobe_decisions {strobes record {nper 10} {vth 0.9}} {
    set time [column $record time]
    foreach n {brp brc brn cmp_hi cvalid} { set col($n) [column $record $n] }
    set valids [crossings $time $col(cvalid) $vth rise]
    set ts [column $strobes ts]
    if {[llength $ts] == 0 || [llength $ts] % $nper != 0} {
        error "strobe_decisions: [llength $ts] strobes are no whole number of $nper-strobe words"
    }
    set out {}
    set i 0
    foreach t $ts y [column $strobes yd] {
        set cycle [expr {$i % $nper + 1}]
        incr i
        set sign 0
        foreach tv $valids { if {$tv > $t + 400e-9 && $tv < $t + 600e-9} { set sign 1 } }
        if {$sign != ($cycle == $nper)} {
            error "strobe_decisions: the strobe at $t is cycle $cycle of its word, but code_valid [expr {$sign ? {follows} : {does not follow}}] it"
        }
        if {$cycle == $nper} {
            set d [expr {[value_at $time $col(cmp_hi) [expr {$t + 470e-9}]] > $vth ? 1 : -1}]
        } else {
            set on {}
            foreach {name dv} {brp 1 brc 0 brn -1} {
                if {[value_at $time $col($name) [expr {$t + 600e-9}]] > $vth} { lappend on $dv }
            }
            if {[llength $on] != 1} { error "strobe_decisions: [llength $on] reference switches on after the strobe at $t" }
            set d [lindex $on 0]
        }
        lappend out [list $cycle $y $d]
    }
    return $out
}

# Registered decisions that disagree with Y by more than MARGIN at the strobe: comparator hi
# against +vref/4 and lo against -vref/4 in cycles 1 .. NPER-1, the sign against 0.
proc okera::wrong_decisions {decisions vref margin {nper 10}} {
    set th [expr {$vref / 4.0}]
    set wrong 0
    foreach dec $decisions {
        lassign $dec cycle y d
        if {$cycle == $nper} {
            if {($y > $margin && $d != 1) || ($y < -$margin && $d != -1)} { incr wrong }
            continue
        }
        set hi [expr {$d == 1}]
        set lo [expr {$d >= 0}]
        set bad 0
        if {($y - $th > $margin && !$hi) || ($y - $th < -$margin && $hi)} { set bad 1 }
        if {($y + $th > $margin && !$lo) || ($y + $th < -$margin && $lo)} { set bad 1 }
        incr wrong $bad
    }
    return $wrong
}

# Residue transfer of each cycle: {y d e} with e = y(k+1) - (2 y(k) - d(k) vref), for k = 1 ..
# NPER-1 of every word.
proc okera::cycle_errors {decisions vref {nper 10}} {
    set out {}
    set prev {}
    foreach dec $decisions {
        lassign $dec cycle y d
        if {$prev ne "" && $cycle == [lindex $prev 0] + 1} {
            lassign $prev - y0 d0
            lappend out [list $y0 $d0 [expr {$y - (2.0 * $y0 - $d0 * $vref)}]]
        }
        set prev [expr {$cycle < $nper ? $dec : ""}]
    }
    if {[llength $out] == 0} { error "cycle_errors: no cycle followed by another" }
    return $out
}

# Least-squares fit of the cycle errors, e = c0 + c1 y + c2 d: returns {c0 c1 c2}.
proc okera::fit_cycle_errors {errors} {
    set n [llength $errors]
    if {$n < 3} { error "fit_cycle_errors: $n points for three coefficients" }
    for {set i 0} {$i < 3} {incr i} {
        set b($i) 0.0
        for {set j 0} {$j < 3} {incr j} { set a($i,$j) 0.0 }
    }
    foreach p $errors {
        lassign $p y d e
        set x [list 1.0 $y $d]
        for {set i 0} {$i < 3} {incr i} {
            set b($i) [expr {$b($i) + [lindex $x $i] * $e}]
            for {set j 0} {$j < 3} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + [lindex $x $i] * [lindex $x $j]}]
            }
        }
    }
    # Gauss-Jordan with partial pivoting on the 3 x 3 normal equations
    set scale 0.0
    for {set i 0} {$i < 3} {incr i} { set scale [expr {max($scale, abs($a($i,$i)))}] }
    for {set c 0} {$c < 3} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < 3} {incr r} { if {abs($a($r,$c)) > abs($a($p,$c))} { set p $r } }
        if {abs($a($p,$c)) <= 1e-12 * $scale} { error "fit_cycle_errors: the points do not fix three coefficients" }
        if {$p != $c} {
            for {set j 0} {$j < 3} {incr j} { set tmp $a($c,$j); set a($c,$j) $a($p,$j); set a($p,$j) $tmp }
            set tmp $b($c); set b($c) $b($p); set b($p) $tmp
        }
        for {set r 0} {$r < 3} {incr r} {
            if {$r == $c} continue
            set f [expr {$a($r,$c) / $a($c,$c)}]
            for {set j 0} {$j < 3} {incr j} { set a($r,$j) [expr {$a($r,$j) - $f * $a($c,$j)}] }
            set b($r) [expr {$b($r) - $f * $b($c)}]
        }
    }
    return [list [expr {$b(0) / $a(0,0)}] [expr {$b(1) / $a(1,1)}] [expr {$b(2) / $a(2,2)}]]
}
