# ----------------------------------------------------------------------------
# spectrum.test  SNDR and test waves on known records
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. spectrum.tcl]
set script [file join [file dirname [file normalize [info script]]] .. spectrum.tcl]
set pi [expr {acos(-1)}]

# samples of tones {bin amplitude phase_deg} over n points
proc wave {n tones {dc 0.0}} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set s $dc
        foreach t $tones {
            lassign $t k a ph
            set s [expr {$s + $a*sin(2*$::pi*$k*$i/$n + $ph*$::pi/180.0)}]
        }
        lappend out $s
    }
    return $out
}

proc write {name text} {
    set path [makeFile {} $name]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

# a code record "frame channel code" from a list of codes per channel
proc record {codes0 codes1} {
    set text ""
    set i 0
    foreach a $codes0 b $codes1 { append text "$i 0 $a\n$i 1 $b\n"; incr i }
    return $text
}

# ---------------------------------------------------------------- SNDR of samples
test tone-known {a tone against a smaller one off its bin: 20 log of their ratio} -body {
    format %.4f [spectrum::sndr_of [wave 256 {{4 1.0 0} {13 0.01 30}}] {4}]
} -result 40.0000

test tone-factor {twice the unwanted amplitude costs 6.02 dB} -body {
    format %.4f [spectrum::sndr_of [wave 256 {{4 1.0 0} {13 0.02 30}}] {4}]
} -result 33.9794

test dc-counts {DC is other power: 0.1 beside a unit sine is 10 log(0.5/0.01)} -body {
    format %.4f [spectrum::sndr_of [wave 256 {{4 1.0 0}} 0.1] {4}]
} -result 16.9897

test harmonic-set {the listed tones are signal, an unlisted one is not} -body {
    set x [wave 512 {{4 1.0 0} {12 0.3 10} {20 0.2 50} {8 0.05 0}}]
    format %.4f [spectrum::sndr_of $x {4 12 20}]
} -result [format %.4f [expr {10*log10((1.0 + 0.09 + 0.04)/0.0025)}]]

test harmonic-missing {a harmonic left out of the list counts against the figure} -body {
    set x [wave 512 {{4 1.0 0} {12 0.3 10} {20 0.2 50} {8 0.05 0}}]
    format %.4f [spectrum::sndr_of $x {4 20}]
} -result [format %.4f [expr {10*log10((1.0 + 0.04)/(0.09 + 0.0025))}]]

test bin-range {a bin at DC or Nyquist is refused} -body {
    spectrum::sndr_of [wave 64 {{4 1.0 0}}] {32}
} -returnCodes error -match glob -result {*not between DC and Nyquist*}

# ---------------------------------------------------------------- SNDR of codes
# Coherent sampling repeats one cycle's quantisation error, part of which lands on the tone's
# bin, so the ideal record reads 62.55 dB rather than 6.02*10 + 1.76 - 1 = 60.96 dB.
test codes-coherent {codes of an ideal converter on a -1 dBFS sine} -body {
    set codes {}
    foreach v [wave 1024 {{8 0.4456 0}}] { lappend codes [expr {int(floor($v * 1024)) + 512}] }
    format %.2f [spectrum::sndr $codes {{60.0 0.4456 0}}]
} -result 62.55

test codes-offset {an offset of 8 codes is DC: 20 log(0.4456/sqrt(2)/(8/1024)) = 32.11 dB} -body {
    set codes {}
    foreach v [wave 1024 {{8 0.4456 0}}] { lappend codes [expr {int(floor($v * 1024)) + 520}] }
    format %.2f [spectrum::sndr $codes {{60.0 0.4456 0}}]
} -result 32.11

test codes-cycles {a record that is not whole cycles of 128 is refused} -body {
    spectrum::sndr [lrepeat 1000 512] {{60.0 0.4 0}}
} -returnCodes error -match glob -result {*not whole cycles*}

test codes-bin {a tone off the record's bins is refused} -body {
    spectrum::sndr [lrepeat 1024 512] {{61.0 0.4 0}}
} -returnCodes error -match glob -result {*not on a bin*}

# ---------------------------------------------------------------- files
test file-channel {each channel read apart, in frame order} -body {
    set p [write codes.txt [record {1 2 3} {7 8 9}]]
    list [spectrum::read_codes $p 0] [spectrum::read_codes $p 1]
} -result {{1 2 3} {7 8 9}}

test file-missing {a missing record fails} -body {
    spectrum::read_codes /nonexistent/codes.txt 0
} -returnCodes error -match glob -result {cannot read*}

test file-garbled {a garbled line fails} -body {
    spectrum::read_codes [write bad.txt "0 0 512\n1 0 5x2\n"] 0
} -returnCodes error -match glob -result {*bad code line*}

test file-gap {a skipped frame fails} -body {
    spectrum::read_codes [write gap.txt "0 0 512\n2 0 512\n"] 0
} -returnCodes error -match glob -result {*frame 2 follows frame 0*}

test file-empty-channel {a record without the channel fails} -body {
    spectrum::read_codes [write one.txt "0 0 512\n"] 1
} -returnCodes error -match glob -result {*no code of channel 1*}

test command-line {the command prints its figure under its name; a missing record exits 1} -body {
    set c {}
    foreach v [wave 256 {{2 0.4456 0}}] { lappend c [expr {int(floor($v * 1024)) + 512}] }
    set p [write rec.txt [record $c $c]]
    set t [write t.tones "60 0.4456 0\n"]
    set out [exec tclsh $script sndr $p 1 $t sndr_sine_db]
    set rc [catch {exec tclsh $script sndr /nonexistent 0 $t} err]
    list [regexp {^sndr_sine_db = [0-9.]+$} $out] $rc
} -result {1 1}

# ---------------------------------------------------------------- test waves
test tones-peak {harmonics scaled so that the peak is as asked} -body {
    set t [spectrum::tones {{1 100 0} {3 20 0}} 60 0.4]
    set peak 0.0
    for {set i 0} {$i < 4096} {incr i} {
        set s 0.0
        foreach x $t {
            lassign $x f a ph
            set s [expr {$s + $a*sin(2*$::pi*$f/60.0*$i/4096)}]
        }
        set peak [expr {max($peak, abs($s))}]
    }
    list [lindex $t 1 0] [format %.4f $peak] [format %.4f [expr {[lindex $t 1 1]/[lindex $t 0 1]}]]
} -result {180 0.4000 0.2000}

test harmonics-file {the mains case starts at the fundamental and reaches the 25th} -body {
    set h [spectrum::read_harmonics [file join [file dirname $script] .. tests cases mains_wave.txt]]
    list [lindex $h 0 0] [lindex $h end 0] [llength $h]
} -result {1 25 13}

test harmonics-garbled {a harmonic line without its phase fails} -body {
    spectrum::read_harmonics [write h.txt "1 100 0\n3 5\n"]
} -returnCodes error -match glob -result {*expected order, percent and phase*}

cleanupTests
