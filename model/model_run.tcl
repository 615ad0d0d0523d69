# ----------------------------------------------------------------------------
# model_run.tcl  builds and runs the model with a parameter set
# ----------------------------------------------------------------------------
# tclsh model/model_run.tcl sndr PARAMS DIR [NAME=VALUE ...]
# tclsh model/model_run.tcl ramp PARAMS DIR [NAME=VALUE ...]
set model_dir [file dirname [file normalize [info script]]]
source [file join $model_dir .. meas spectrum.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {VREF GAIN_N050 GAIN_N025 GAIN_000 GAIN_P025 GAIN_P050 VOS OS_HI OS_LO
                    OS_SIGN E_REF SETTLE C2_C1 C3_C1 CP_C1 NOISE_IN NOISE_X NOISE_P1 NOISE_P2
                    NOISE_P3 SEED}
    variable noise_names {NOISE_IN NOISE_X NOISE_P1 NOISE_P2 NOISE_P3}
    # 16 cycles of 60 Hz, after two frames that settle nothing but the sequencer's start
    variable cycles 16
    variable skip 2
}

# ---------------------------------------------------------------- parameters
# "NAME value" a line; names are the model's parameters
proc model::read_params {path} {
    variable names
    if {![file readable $path]} { error "cannot read $path" }
    set f [open $path]
    set p [dict create]
    set n 0
    foreach line [split [read $f] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2} { error "$path:$n: expected a name and a value" }
        lassign $line k v
        if {$k ni $names} { error "$path:$n: $k is no parameter of the model" }
        if {![string is double -strict $v]} { error "$path:$n: $k = \"$v\" is no number" }
        dict set p $k $v
    }
    close $f
    return $p
}

proc model::write_params {params path} {
    set f [open $path w]
    dict for {k v} $params { puts $f [format "%-10s %.9g" $k $v] }
    close $f
}

# NAME=VALUE words over a parameter set
proc model::override {params words} {
    variable names
    foreach w $words {
        if {![regexp {^([A-Z0-9_]+)=(.+)$} $w - k v] || $k ni $names || ![string is double -strict $v]} {
            error "bad override \"$w\""
        }
        dict set params $k $v
    }
    return $params
}

proc model::quiet {params} {
    variable noise_names
    foreach k $noise_names { dict set params $k 0.0 }
    return $params
}

# ---------------------------------------------------------------- build and run
proc model::build {params dir name} {
    variable root
    file mkdir $dir
    set sv [file join $dir $name.params.sv]
    set f [open $sv w]
    puts $f "module okera_model_params;"
    dict for {k v} $params {
        if {$k eq "SEED"} { set v [expr {int($v)}] }
        puts $f "  defparam okera_model_run.model.$k = $v;"
    }
    puts $f "endmodule"
    close $f
    set vvp [file join $dir $name.vvp]
    exec iverilog -g2012 -Wall -Wno-timescale -s okera_model_run -s okera_model_params -o $vvp \
        [file join $root rtl okera_seq.sv] [file join $root model okera_model.sv] \
        [file join $root model okera_model_run.sv] $sv 2>@1
    return $vvp
}

proc model::run {vvp args} {
    if {[catch {exec vvp -n $vvp {*}$args 2>@1} out]} { error "model run failed: $out" }
    if {![string match "*okera_model_run: * codes to *" $out]} { error "model run did not finish: $out" }
    return $out
}

# SNDR of both waves: the sine on ch0 and the mains wave on ch1, one run
proc model::sndr {params dir} {
    variable root
    variable cycles
    variable skip
    file mkdir $dir
    set wave(0) [file join $dir sine.tones]
    set wave(1) [file join $dir mains.tones]
    foreach ch {0 1} case {sine_wave mains_wave} {
        set f [open $wave($ch) w]
        set h [spectrum::read_harmonics [file join $root tests cases $case.txt]]
        foreach t [spectrum::tones $h 60.0 [expr {$spectrum::full_scale * pow(10.0, -1.0/20.0)}]] {
            puts $f [format "%.6f %.9e %.3f" {*}$t]
        }
        close $f
    }
    set vvp [build $params $dir waves]
    set codes [file join $dir wave_codes.txt]
    run $vvp +codes=$codes +frames=[expr {$cycles * $spectrum::per_cycle}] +skip=$skip \
        +wave0=$wave(0) +wave1=$wave(1)
    set out {}
    foreach ch {0 1} {
        lappend out [spectrum::sndr [spectrum::read_codes $codes $ch] [spectrum::read_tones $wave($ch)]]
    }
    return $out
}

# codes of the model on frames of levels {vin0 vin1}, noise off
proc model::levels {params dir frames} {
    file mkdir $dir
    set lv [file join $dir levels.txt]
    set f [open $lv w]
    foreach fr $frames { puts $f [join $fr " "] }
    close $f
    set vvp [build [quiet $params] $dir levels]
    set codes [file join $dir level_codes.txt]
    run $vvp +codes=$codes +frames=[llength $frames] +levels=$lv
    return [list [spectrum::read_codes $codes 0] [spectrum::read_codes $codes 1]]
}

# ---------------------------------------------------------------- command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign $argv what path dir
        if {[llength $argv] < 3} { error "usage: model_run.tcl sndr|ramp PARAMS DIR \[NAME=VALUE ...\]" }
        set p [model::override [model::read_params $path] [lrange $argv 3 end]]
        switch -- $what {
            sndr {
                lassign [model::sndr $p $dir] s m
                puts [format "sndr_sine_db = %.3f" $s]
                puts [format "sndr_mains_db = %.3f" $m]
                puts [format "sndr_db = %.3f" [expr {min($s, $m)}]]
            }
            default { error "unknown job $what" }
        }
    } msg]} {
        puts stderr "model_run: $msg"
        exit 1
    }
}
