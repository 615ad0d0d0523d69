# ----------------------------------------------------------------------------
# loop_post.tcl  loop gains and phase margins of ota_loop
# ----------------------------------------------------------------------------
# tclsh meas/loop_post.tcl DIR CONFIGS PHASES
# Middlebrook's double injection: Tv = -vr/vf, Ti = ir/if, T = (Tv*Ti - 1)/(Tv + Ti + 2).
source [file join [file dirname [file normalize [info script]]] okera_meas.tcl]

namespace eval loop {}

# Complex numbers as {re im}.
proc loop::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc loop::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {double($br) * $br + double($bi) * $bi}]
    if {$d == 0} { error "division by zero" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# T from the four phasors of one frequency (Middlebrook's double injection):
# Tv = -vr/vf, Ti = ir/if, T = (Tv*Ti - 1)/(Tv + Ti + 2).
proc loop::gain {vf vr if ir} {
    lassign $vr a b
    set tv [cdiv [list [expr {-$a}] [expr {-$b}]] $vf]
    set ti [cdiv $ir $if]
    lassign [cmul $tv $ti] nr ni
    lassign $tv tvr tvi
    lassign $ti tir tii
    cdiv [list [expr {$nr - 1.0}] $ni] [list [expr {$tvr + $tir + 2.0}] [expr {$tvi + $tii}]]
}

# Magnitude in dB and unwrapped phase in degrees of a list of phasors; the phase starts from
# the first point's principal value and never jumps by more than 180 degrees.
proc loop::bode {tlist} {
    set db {}; set ph {}
    set prev ""
    set turn 0.0
    foreach t $tlist {
        lassign $t re im
        set m [expr {hypot($re, $im)}]
        if {$m == 0} { error "zero loop gain" }
        lappend db [expr {20.0 * log10($m)}]
        set p [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$prev ne ""} {
            while {$p + $turn - $prev > 180.0} { set turn [expr {$turn - 360.0}] }
            while {$p + $turn - $prev < -180.0} { set turn [expr {$turn + 360.0}] }
        }
        set prev [expr {$p + $turn}]
        lappend ph $prev
    }
    list $db $ph
}

# One loop of a record: returns {pm fc_hz peak_db crosses}. A loop that never falls through
# 0 dB has crosses = 0 and no margin (pm and fc empty). Errors if the loop is not negative
# feedback at the start (phase beyond +-90 degrees while the gain is above 0 dB).
proc loop::margin {table l} {
    set f [okera::column $table frequency]
    set cols {}
    foreach q {vf vr if ir} {
        lappend cols [okera::column $table ${l}_${q}_re] [okera::column $table ${l}_${q}_im]
    }
    set tl {}
    set n [llength $f]
    for {set i 0} {$i < $n} {incr i} {
        set p {}
        foreach {re im} $cols { lappend p [list [lindex $re $i] [lindex $im $i]] }
        lappend tl [gain {*}$p]
    }
    lassign [bode $tl] db ph
    set peak [tcl::mathfunc::max {*}$db]
    set lf {}
    foreach fr $f {
        if {$fr <= 0} { error "frequency $fr is not positive" }
        lappend lf [expr {log10($fr)}]
    }
    set down [okera::crossings $lf $db 0.0 fall]
    if {[llength $down] == 0} { return [list {} {} $peak 0] }
    if {[lindex $db 0] > 0 && abs([lindex $ph 0]) > 90.0} {
        error "loop $l starts at [format %.1f [lindex $ph 0]] deg: not negative feedback"
    }
    set pm ""
    foreach x [concat $down [okera::crossings $lf $db 0.0 rise]] {
        set m [expr {180.0 + [okera::value_at $lf $ph $x]}]
        if {$pm eq "" || $m < $pm} { set pm $m }
    }
    list $pm [expr {pow(10.0, [lindex $down 0])}] $peak [llength $down]
}

if {[llength $argv] != 3} {
    puts stderr "usage: loop_post.tcl DIR CONFIGS PHASES"
    exit 1
}
lassign $argv dir configs phases
if {[catch {
    if {[llength $configs] == 0 || [llength $phases] == 0} { error "no configuration or no phase given" }
    set all {}
    set cmfb {}
    set cxpk ""
    set cxpm {}
    foreach spec $configs {
        lassign [split $spec :] cfg levels
        set worst {}
        foreach cm $phases {
            if {$levels eq ""} {
                set files [lsort [glob -nocomplain -directory $dir loop_${cfg}_${cm}_*.txt]]
                if {[llength $files] == 0} { error "no record for $cfg in $cm" }
            } else {
                set files {}
                foreach lev [split $levels ,] {
                    set path [file join $dir loop_${cfg}_${cm}_${lev}.txt]
                    if {![file exists $path]} { error "no record for $cfg in $cm at level $lev" }
                    lappend files $path
                }
            }
            foreach path $files {
                set tag [string range [file rootname [file tail $path]] 5 end]
                set t [okera::read_table $path]
                if {[catch {loop::margin $t dm} r]} { error "$tag: $r" }
                lassign $r pm fc
                if {$pm eq ""} { error "$tag: the differential loop never falls through 0 dB" }
                if {[catch {loop::margin $t cf} r]} { error "$tag: $r" }
                lassign $r cpm cfc
                if {$cpm eq ""} { error "$tag: the CMFB loop never falls through 0 dB" }
                if {[catch {loop::margin $t cx} r]} { error "$tag: $r" }
                lassign $r xpm xfc xpk
                if {$xpm eq "" && $xpk >= 0} { error "$tag: the cx loop reaches 0 dB and never falls through it" }
                set line [format "%s: dm %.2f deg at %.3f MHz, cmfb %.2f deg at %.3f MHz, cx peak %.1f dB" \
                    $tag $pm [expr {$fc / 1e6}] $cpm [expr {$cfc / 1e6}] $xpk]
                if {$xpm ne ""} { append line [format ", cx %.2f deg at %.3f MHz" $xpm [expr {$xfc / 1e6}]] }
                puts $line
                if {$worst eq "" || $pm < [lindex $worst 0]} { set worst [list $pm $fc] }
                if {$cmfb eq "" || $cpm < [lindex $cmfb 0]} { set cmfb [list $cpm $cfc] }
                if {$cxpk eq "" || $xpk > $cxpk} { set cxpk $xpk }
                if {$xpm ne "" && ($cxpm eq "" || $xpm < [lindex $cxpm 0])} { set cxpm [list $xpm $xfc] }
            }
        }
        lappend all $cfg $worst
    }
    set low ""
    foreach {cfg w} $all {
        puts [format "pm_%s_deg = %.4g" $cfg [lindex $w 0]]
        puts [format "fc_%s_mhz = %.4g" $cfg [expr {[lindex $w 1] / 1e6}]]
        if {$low eq "" || [lindex $w 0] < $low} { set low [lindex $w 0] }
    }
    puts [format "pm_cmfb_deg = %.4g" [lindex $cmfb 0]]
    puts [format "fc_cmfb_mhz = %.4g" [expr {[lindex $cmfb 1] / 1e6}]]
    if {[lindex $cmfb 0] < $low} { set low [lindex $cmfb 0] }
    puts [format "cx_peak_db = %.4g" $cxpk]
    if {$cxpm ne ""} {
        puts [format "pm_cx_deg = %.4g" [lindex $cxpm 0]]
        if {[lindex $cxpm 0] < $low} { set low [lindex $cxpm 0] }
    }
    puts [format "pm_deg = %.4g" $low]
} msg]} {
    puts stderr "loop_post: $msg"
    exit 1
}
