# ----------------------------------------------------------------------------
# spectrum.tcl  coherent SNDR of a code record, and test waves
# ----------------------------------------------------------------------------
# tclsh meas/spectrum.tcl tones HARMONICS F0 PEAK_DBFS OUT
# tclsh meas/spectrum.tcl sndr CODES CHANNEL TONES [NAME]
namespace eval spectrum {
    variable lsb [expr {1.0 / 1024.0}]
    variable fs 7680.0
    variable per_cycle 128
    variable full_scale 0.5
}

# ---------------------------------------------------------------- inputs
proc spectrum::lines {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set f [open $path]
    set text [read $f]
    close $f
    set rows {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend rows [list $n $line]
    }
    return $rows
}

# harmonic table: "order percent_of_fundamental phase_deg" a line
proc spectrum::read_harmonics {path} {
    set out {}
    foreach row [lines $path] {
        lassign $row n line
        if {[llength $line] != 3} { error "$path:$n: expected order, percent and phase" }
        lassign $line h pct ph
        if {![string is integer -strict $h] || $h < 1 || ![string is double -strict $pct] ||
            ![string is double -strict $ph] || $pct < 0} {
            error "$path:$n: bad harmonic line \"$line\""
        }
        lappend out [list $h $pct $ph]
    }
    if {![llength $out]} { error "$path: no harmonic" }
    if {[lindex $out 0 0] != 1} { error "$path: the first line must be the fundamental" }
    return $out
}

# tones in volts, scaled so that the wave's peak magnitude is peak_v
proc spectrum::tones {harmonics f0 peak_v} {
    set pi [expr {acos(-1)}]
    set n 8192
    set peak 0.0
    for {set i 0} {$i < $n} {incr i} {
        set s 0.0
        foreach t $harmonics {
            lassign $t h pct ph
            set s [expr {$s + $pct / 100.0 * sin(2*$pi*$h*$i/$n + $ph*$pi/180.0)}]
        }
        set peak [expr {max($peak, abs($s))}]
    }
    set out {}
    foreach t $harmonics {
        lassign $t h pct ph
        lappend out [list [expr {$h * $f0}] [expr {$peak_v * $pct / 100.0 / $peak}] $ph]
    }
    return $out
}

# tone file as okera_model_run reads it: "frequency_hz amplitude_v phase_deg"
proc spectrum::read_tones {path} {
    set out {}
    foreach row [lines $path] {
        lassign $row n line
        if {[llength $line] != 3} { error "$path:$n: expected frequency, amplitude and phase" }
        foreach v $line { if {![string is double -strict $v]} { error "$path:$n: bad tone line \"$line\"" } }
        lappend out $line
    }
    if {![llength $out]} { error "$path: no tone" }
    return $out
}

# codes of one channel, in frame order: "frame channel code" a line
proc spectrum::read_codes {path channel} {
    set codes {}
    set last -1
    foreach row [lines $path] {
        lassign $row n line
        if {[llength $line] != 3} { error "$path:$n: expected frame, channel and code" }
        lassign $line frame ch code
        foreach v $line { if {![string is integer -strict $v]} { error "$path:$n: bad code line \"$line\"" } }
        if {$ch != $channel} continue
        if {$frame != $last + 1} { error "$path:$n: frame $frame follows frame $last" }
        if {$code < 0 || $code > 1023} { error "$path:$n: code $code out of range" }
        set last $frame
        lappend codes $code
    }
    if {![llength $codes]} { error "$path: no code of channel $channel" }
    return $codes
}

# ---------------------------------------------------------------- SNDR
# Power of the given bins over all other power from DC to Nyquist; no window, so each tone
# must sit on a bin. Samples in volts or LSB alike.
proc spectrum::sndr_of {samples bins} {
    set n [llength $samples]
    set pi [expr {acos(-1)}]
    set total 0.0
    foreach x $samples { set total [expr {$total + $x*$x}] }
    set total [expr {$total / $n}]
    set signal 0.0
    set seen {}
    foreach k $bins {
        if {$k <= 0 || 2*$k >= $n} { error "tone bin $k is not between DC and Nyquist of $n samples" }
        if {[dict exists $seen $k]} { error "tone bin $k given twice" }
        dict set seen $k 1
        set re 0.0; set im 0.0
        set i 0
        foreach x $samples {
            set a [expr {2*$pi*$k*$i/$n}]
            set re [expr {$re + $x*cos($a)}]
            set im [expr {$im - $x*sin($a)}]
            incr i
        }
        set signal [expr {$signal + 2.0*($re*$re + $im*$im)/($n*$n)}]
    }
    set other [expr {$total - $signal}]
    if {$signal <= 0.0} { error "no power in the tone bins" }
    if {$other <= 1e-30 * $total} { error "no power outside the tone bins" }
    return [expr {10.0*log10($signal/$other)}]
}

# SNDR of a code record against the tones that made it: 128 samples per cycle of the lowest
# tone, whole cycles.
proc spectrum::sndr {codes tones} {
    variable lsb
    variable fs
    variable per_cycle
    set n [llength $codes]
    if {$n % $per_cycle != 0} { error "$n samples are not whole cycles of $per_cycle" }
    set bins {}
    foreach t $tones {
        set k [expr {[lindex $t 0] / $fs * $n}]
        if {abs($k - round($k)) > 1e-6} { error "tone [lindex $t 0] Hz is not on a bin of $n samples" }
        lappend bins [expr {int(round($k))}]
    }
    set samples {}
    foreach c $codes { lappend samples [expr {($c - 511.5) * $lsb}] }
    return [sndr_of $samples $bins]
}

# ---------------------------------------------------------------- command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    proc fail {msg} { puts stderr "spectrum: $msg"; exit 1 }
    if {[catch {
        switch -- [lindex $argv 0] {
            tones {
                if {[llength $argv] != 5} { error "usage: spectrum.tcl tones HARMONICS F0 PEAK_DBFS OUT" }
                lassign $argv - harm f0 dbfs out
                if {![string is double -strict $dbfs] || $dbfs > 0} { error "peak $dbfs dBFS is not a level at or below full scale" }
                set peak [expr {$spectrum::full_scale * pow(10.0, $dbfs / 20.0)}]
                set f [open $out w]
                foreach t [spectrum::tones [spectrum::read_harmonics $harm] $f0 $peak] {
                    puts $f [format "%.6f %.9e %.3f" {*}$t]
                }
                close $f
            }
            sndr {
                if {[llength $argv] ni {4 5}} { error "usage: spectrum.tcl sndr CODES CHANNEL TONES \[NAME\]" }
                lassign $argv - codes ch tones name
                if {$name eq ""} { set name sndr_db }
                set v [spectrum::sndr [spectrum::read_codes $codes $ch] [spectrum::read_tones $tones]]
                puts [format "%s = %.3f" $name $v]
            }
            default { error "usage: spectrum.tcl tones|sndr ..." }
        }
    } msg]} { fail $msg }
}
