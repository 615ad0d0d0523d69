# ----------------------------------------------------------------------------
# model_run.test  the model's parameter files and gain scaling
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. model model_run.tcl]

proc write {name text} {
    set path [makeFile {} $name]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

test params-read {names and values in, in order} -body {
    model::read_params [write p.txt "# corner tt\nVREF 0.5\nGAIN_000 1e4\n"]
} -result {VREF 0.5 GAIN_000 1e4}

test params-roundtrip {a written set reads back equal} -body {
    set path [makeFile {} rt.txt]
    model::write_params {VREF 0.5 OS_HI -0.004 SEED 3} $path
    model::read_params $path
} -result {VREF 0.5 OS_HI -0.004 SEED 3}

test params-missing {a missing file fails} -body {
    model::read_params /nonexistent/params.txt
} -returnCodes error -match glob -result {cannot read*}

test params-unknown {a name that is no parameter of the model fails} -body {
    model::read_params [write u.txt "GAIN 1e4\n"]
} -returnCodes error -match glob -result {*GAIN is no parameter*}

test params-garbled {a value that is no number fails} -body {
    model::read_params [write g.txt "OS_LO 4mV\n"]
} -returnCodes error -match glob -result {*is no number*}

test override {NAME=VALUE replaces one parameter; a bad word fails} -body {
    list [model::override {VOS 0 SEED 1} {VOS=1e-3}] [catch {model::override {VOS 0} {VOS=x}}]
} -result {{VOS 1e-3 SEED 1} 1}

test quiet {every noise term to zero, the rest kept} -body {
    dict values [model::quiet {NOISE_IN 1 NOISE_X 2 NOISE_P1 3 NOISE_P2 4 NOISE_P3 5 VOS 7}]
} -result {0.0 0.0 0.0 0.0 0.0 7}

test gain-scale {the table keeps its shape and its lowest level reads the given gain, either order} -body {
    set a [model::with_gain {GAIN_N050 500 GAIN_N025 1000 GAIN_000 2000 GAIN_P025 1000 GAIN_P050 1000} 60]
    set b [model::with_gain {GAIN_N050 1000 GAIN_N025 1000 GAIN_000 2000 GAIN_P025 1000 GAIN_P050 500} 60]
    list [format %.1f [dict get $a GAIN_N050]] [format %.1f [dict get $a GAIN_000]] \
         [format %.1f [dict get $b GAIN_P050]] [format %.1f [dict get $b GAIN_N050]]
} -result {1000.0 4000.0 1000.0 2000.0}

test gain-ideal {an ideal table can't be scaled} -body {
    model::with_gain {GAIN_N050 0 GAIN_N025 0 GAIN_000 0 GAIN_P025 0 GAIN_P050 0} 70
} -returnCodes error -match glob -result {*ideal*}

cleanupTests
