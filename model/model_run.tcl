# ----------------------------------------------------------------------------
# model_run.tcl  builds and runs the model with a parameter set
# ----------------------------------------------------------------------------
# tclsh model/model_run.tcl JOB PARAMS DIR [NAME=VALUE ...]
#   sndr      SNDR of the sine and of the mains wave
#   ramp      INL and DNL of every code on a slow ramp, noise off (DIR/inl_dnl.txt)
#   gain      SNDR and the four levels' code errors with the OTA's lowest gain 66 .. 80 dB
#   noise     SNDR with noise off and on, and with C1-C3 of 1.0 and 1.5 pF
#   offset    mid-scale offset against the OTA's offset
set model_dir [file dirname [file normalize [info script]]]
source [file join $model_dir .. meas spectrum.tcl]
source [file join $model_dir .. meas linearity.tcl]
source [file join $model_dir .. meas okera_meas.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {VREF GAIN_N050 GAIN_N025 GAIN_000 GAIN_P025 GAIN_P050 VOS OS_HI OS_LO
                    OS_SIGN E_REF E_GAIN E_OFS SETTLE C2_C1 C3_C1 CP_C1 NOISE_IN NOISE_X NOISE_P1 NOISE_P2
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

# slow ramp over the range and 2 LSB past it, 8 points an LSB, two points a frame
proc model::ramp {params dir} {
    file mkdir $dir
    set points {}
    for {set i -4112} {$i < 4112} {incr i} { lappend points [expr {($i + 0.5) / 8.0 / 1024.0}] }
    set frames {}
    foreach {a b} $points { lappend frames [list $a $b] }
    lassign [levels $params $dir $frames] c0 c1
    set path [file join $dir ramp.txt]
    set f [open $path w]
    foreach {a b} $points x $c0 y $c1 { puts $f "$a $x\n$b $y" }
    close $f
    return $path
}

# the gain table scaled so that its lowest level reads db
proc model::with_gain {params db} {
    set keys {GAIN_N050 GAIN_N025 GAIN_000 GAIN_P025 GAIN_P050}
    set low 1e30
    foreach k $keys { set low [expr {min($low, [dict get $params $k])}] }
    if {$low <= 0} { error "the gain table is ideal: nothing to scale" }
    foreach k $keys { dict set params $k [expr {[dict get $params $k] / $low * pow(10.0, $db / 20.0)}] }
    return $params
}

# the cycle terms {e_ref e_gain e_ofs} that the model's own gain gives
proc model::own_terms {params dir} {
    file mkdir $dir
    set lv [file join $dir one_level.txt]
    set f [open $lv w]; puts $f "0 0"; close $f
    set vvp [build [quiet $params] $dir terms]
    set out [run $vvp +codes=[file join $dir terms_codes.txt] +frames=1 +levels=$lv +cycle_terms]
    if {![regexp {okera_model: own cycle terms (\S+) (\S+) (\S+)} $out - r g o]} { error "no cycle terms in: $out" }
    return [list $r $g $o]
}

# A parameter set q moved from the measured set p, with the cycle's terms moved by what the
# model's own loop gives, and the rest of each kept as measured.
proc model::moved {p q dir} {
    lassign [own_terms $p [file join $dir measured]] r0 g0 o0
    lassign [own_terms $q [file join $dir moved]] r1 g1 o1
    dict set q E_REF [expr {[dict get $p E_REF] - $r0 + $r1}]
    dict set q E_GAIN [expr {[dict get $p E_GAIN] - $g0 + $g1}]
    dict set q E_OFS [expr {[dict get $p E_OFS] - $o0 + $o1}]
    return $q
}

# code errors of the four levels as the specification defines them, mid-scale on ch0
proc model::level_errors {params dir} {
    set vin(mid) [expr {0.5 / 1024.0}]
    foreach l {0.12 0.38 0.63 0.88} { set vin($l) [expr {$l - 0.5}] }
    lassign [levels $params $dir [list [list $vin(mid) $vin(0.12)] [list $vin(0.38) $vin(0.63)] \
                                       [list $vin(0.88) $vin(mid)]]] c0 c1
    set r [okera::code_errors [list [list 0 mid [lindex $c0 0]] [list 1 0.12 [lindex $c1 0]] \
              [list 0 0.38 [lindex $c0 1]] [list 1 0.63 [lindex $c1 1]] [list 0 0.88 [lindex $c0 2]] \
              [list 1 mid [lindex $c1 2]]]]
    return $r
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
            ramp {
                set t [linearity::inl_dnl [linearity::read_ramp [model::ramp $p $dir]]]
                set f [open [file join $dir inl_dnl.txt] w]
                foreach r $t { puts $f [format "%d %.4f %.4f" {*}$r] }
                close $f
                puts [format "inl_lsb = %.3f" [linearity::worst $t 1]]
                puts [format "dnl_lsb = %.3f" [linearity::worst $t 2]]
            }
            gain {
                for {set db 66} {$db <= 80} {incr db 2} {
                    set q [model::moved $p [model::with_gain $p $db] [file join $dir g$db]]
                    set r [model::level_errors $q [file join $dir g$db]]
                    set e {}
                    foreach x [dict get $r errors] { lappend e [format "%s:%+d" [lindex $x 1] [lindex $x 2]] }
                    lassign [model::sndr $q [file join $dir g$db]] s m
                    puts [format "gain %d dB: sndr %.2f dB (sine %.2f, mains %.2f), offset %d LSB, errors %s" \
                              $db [expr {min($s, $m)}] $s $m [dict get $r offset] [join $e " "]]
                }
            }
            noise {
                lassign [model::sndr [model::quiet $p] [file join $dir off]] s m
                puts [format "noise off:       sndr %.2f dB (sine %.2f, mains %.2f)" [expr {min($s, $m)}] $s $m]
                lassign [model::sndr $p [file join $dir on]] s m
                puts [format "noise on, 1.25 pF: sndr %.2f dB (sine %.2f, mains %.2f)" [expr {min($s, $m)}] $s $m]
                foreach c {1.0 1.5} {
                    set q $p
                    foreach k $model::noise_names { dict set q $k [expr {[dict get $p $k] * sqrt(1.25 / $c)}] }
                    lassign [model::sndr $q [file join $dir c$c]] s m
                    puts [format "noise on, %.2f pF: sndr %.2f dB (sine %.2f, mains %.2f)" $c [expr {min($s, $m)}] $s $m]
                }
            }
            offset {
                foreach vos {0.0 0.5e-3 1.0e-3 2.0e-3} {
                    set q [model::moved $p [dict replace $p VOS $vos] [file join $dir v$vos]]
                    set r [model::level_errors $q [file join $dir v$vos]]
                    puts [format "vos %.1f mV: mid-scale offset %d LSB (%.2f Vos)" [expr {$vos * 1e3}] \
                              [dict get $r offset] [expr {$vos > 0 ? [dict get $r offset] * 1024.0 / 1e3 / ($vos * 1e3) : 0.0}]]
                }
            }
            default { error "unknown job $what" }
        }
    } msg]} {
        puts stderr "model_run: $msg"
        exit 1
    }
}
