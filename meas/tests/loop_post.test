# ----------------------------------------------------------------------------
# loop_post.test  tests of loop_post.tcl on two-pole loops
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
set script [file join [file dirname [file normalize [info script]]] .. loop_post.tcl]

# Complex helpers for building records.
proc cm {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}] }
proc cd {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc ca {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar + $br}] [expr {$ai + $bi}] }

# A loop {A fp f2}: T = A / ((1 + jf/fp)(1 + jf/f2)); a negative A is positive feedback.
proc tloop {spec f} {
    lassign $spec a fp f2
    cd [list $a 0.0] [cm [list 1.0 [expr {$f/$fp}]] [list 1.0 [expr {$f/$f2}]]]
}
# Its margin, found independently: bisection for |T| = 1 on log f, then 180 + phase.
proc known_pm {spec} {
    lassign $spec a fp f2
    set lo 0.0; set hi 12.0
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {($lo + $hi)/2}]
        set f [expr {pow(10, $m)}]
        set g [expr {abs($a) / sqrt((1 + ($f/$fp)**2) * (1 + ($f/$f2)**2))}]
        if {$g > 1} { set lo $m } else { set hi $m }
    }
    set f [expr {pow(10, $lo)}]
    list [expr {180 - (atan($f/$fp) + atan($f/$f2)) * 180 / acos(-1)}] $f
}

# The four phasors of a loop T seen at a break whose impedance ratio Zs/Zl is k (the return
# side a Thevenin source -T0*vf behind Zs, the forward side Zl, T = T0/(1 + k)):
#   Vi = 1: vf = 1/(1 + T0 + k), vr = vf - 1;   Ii = 1: if = k/(1 + T0 + k), ir = 1 - if.
proc phasors {t k} {
    set t0 [cm $t [ca {1.0 0.0} $k]]
    set den [ca [ca {1.0 0.0} $t0] $k]
    set vf [cd {1.0 0.0} $den]
    set vr [ca $vf {-1.0 0.0}]
    set if [cd $k $den]
    set ir [ca {1.0 0.0} [list [expr {-[lindex $if 0]}] [expr {-[lindex $if 1]}]]]
    concat $vf $vr $if $ir
}

# A record: dm, cx and cf given as loops (tloop specs); dm and cf at a break with k = 0.3 and
# k = 0.2 + jf/100 MHz (a resistive return), cx with k = 0.5. 100 Hz to 3 GHz, 20 a decade.
proc record {dir name dm cx cf} {
    set out "frequency"
    foreach l {dm cx cf} { foreach q {vf vr if ir} { append out " ${l}_${q}_re ${l}_${q}_im" } }
    append out \n
    for {set i 0} {$i <= 150} {incr i} {
        set f [expr {100.0 * pow(10, $i/20.0)}]
        set row [format %.9e $f]
        foreach spec [list $dm $cx $cf] k [list {0.3 0.0} {0.5 0.0} [list 0.2 [expr {$f/1e8}]]] {
            foreach x [phasors [tloop $spec $f] $k] { append row [format " %.12e" $x] }
        }
        append out $row\n
    }
    set fh [open [file join $dir loop_$name.txt] w]
    puts -nonewline $fh $out
    close $fh
}
proc run {args} {
    set rc [catch {exec tclsh $::script {*}$args 2>@1} out]
    list $rc $out
}
proc fig {out name} {
    if {![regexp -line "^$name = (\\S+)$" $out - v]} { return none }
    return $v
}
proc near {a b tol} { expr {$a ne "none" && abs($a - $b) <= $tol} }

# Loops: dm65 (A 1e4, poles 1 kHz and 20 MHz: fc near 9.1 MHz, about 65.5 deg), dm52 (second
# pole at 10 MHz: about 51.8 deg), cf75 (poles 1 kHz and 37 MHz: about 75 deg); cx30 is flat
# at -30 dB; cx40 crosses 0 dB with about 40 deg.
set dm65 {1e4 1e3 20e6}
set dm52 {1e4 1e3 10e6}
set cf75 {1e4 1e3 37e6}
set cx30 {0.0316 1e12 2e12}
set cx40 {1e4 1e3 5.5e6}
proc fresh {} { makeDirectory loop[incr ::nrec] }

test loop-post-1 {the margin and crossover of one loop, against an independent solution} -body {
    set d [fresh]
    record $d a_cm1_0 $dm65 $cx30 $cf75
    lassign [run $d a cm1] rc out
    lassign [known_pm $dm65] pm fc
    lassign [known_pm $cf75] cpm cfc
    list $rc [near [fig $out pm_a_deg] $pm 0.2] [near [fig $out fc_a_mhz] [expr {$fc/1e6}] [expr {0.01*$fc/1e6}]] \
        [near [fig $out pm_cmfb_deg] $cpm 0.2] [near [fig $out fc_cmfb_mhz] [expr {$cfc/1e6}] [expr {0.01*$cfc/1e6}]] \
        [near [fig $out pm_deg] $pm 0.2] [near [fig $out cx_peak_db] -30.0 0.1] [fig $out pm_cx_deg]
} -result {0 1 1 1 1 1 1 none}
test loop-post-1b {the known margins are what the comment says, so the records differ} -body {
    list [expr {round([lindex [known_pm $::dm65] 0])}] [expr {round([lindex [known_pm $::dm52] 0])}] \
        [expr {round([lindex [known_pm $::cf75] 0])}] [expr {round([lindex [known_pm $::cx40] 0])}]
} -result {66 52 75 40}

test loop-post-2 {the lowest margin over configurations, given in either order} -body {
    set d [fresh]
    record $d a_cm1_0 $dm65 $cx30 $cf75
    record $d b_cm1_0 $dm52 $cx30 $cf75
    lassign [run $d "a b" cm1] rc1 out1
    lassign [run $d "b a" cm1] rc2 out2
    set p52 [lindex [known_pm $::dm52] 0]
    set p65 [lindex [known_pm $::dm65] 0]
    list $rc1 $rc2 [near [fig $out1 pm_deg] $p52 0.2] [near [fig $out2 pm_deg] $p52 0.2] \
        [near [fig $out1 pm_a_deg] $p65 0.2] [near [fig $out2 pm_b_deg] $p52 0.2]
} -result {0 0 1 1 1 1}

test loop-post-3 {within a configuration the lowest record wins, with its own crossover, in either file order} -body {
    set d1 [fresh]
    record $d1 a_cm1_0 $dm65 $cx30 $cf75
    record $d1 a_cm2_0.5 $dm52 $cx30 $cf75
    set d2 [fresh]
    record $d2 a_cm1_0 $dm52 $cx30 $cf75
    record $d2 a_cm2_0.5 $dm65 $cx30 $cf75
    lassign [run $d1 a "cm1 cm2"] rc1 out1
    lassign [run $d2 a "cm1 cm2"] rc2 out2
    lassign [known_pm $::dm52] pm fc
    list $rc1 $rc2 [near [fig $out1 pm_a_deg] $pm 0.2] [near [fig $out2 pm_a_deg] $pm 0.2] \
        [near [fig $out1 fc_a_mhz] [expr {$fc/1e6}] [expr {0.01*$fc/1e6}]] \
        [near [fig $out2 fc_a_mhz] [expr {$fc/1e6}] [expr {0.01*$fc/1e6}]]
} -result {0 0 1 1 1 1}

test loop-post-4 {a CMFB loop below every differential margin sets pm_deg} -body {
    set d [fresh]
    record $d a_cm1_0 $dm65 $cx30 $dm52
    lassign [run $d a cm1] rc out
    set p52 [lindex [known_pm $::dm52] 0]
    list $rc [near [fig $out pm_cmfb_deg] $p52 0.2] [near [fig $out pm_deg] $p52 0.2]
} -result {0 1 1}

test loop-post-5 {a common-mode loop at X that reaches 0 dB gets a margin, and it counts} -body {
    set d [fresh]
    record $d a_cm1_0 $dm65 $cx40 $cf75
    lassign [run $d a cm1] rc out
    set p40 [lindex [known_pm $::cx40] 0]
    list $rc [near [fig $out pm_cx_deg] $p40 0.2] [near [fig $out pm_deg] $p40 0.2]
} -result {0 1 1}

test loop-post-6 {a differential loop that never reaches 0 dB fails and prints no margin} -body {
    set d [fresh]
    record $d a_cm1_0 {0.5 1e3 20e6} $cx30 $cf75
    lassign [run $d a cm1] rc out
    list $rc [string match "*never falls*" $out] [fig $out pm_deg]
} -result {1 1 none}

test loop-post-7 {a CMFB loop that never reaches 0 dB fails} -body {
    set d [fresh]
    record $d a_cm1_0 $dm65 $cx30 {0.5 1e3 20e6}
    lassign [run $d a cm1] rc out
    list $rc [string match "*CMFB loop never falls*" $out] [fig $out pm_deg]
} -result {1 1 none}

test loop-post-8 {a positive-feedback loop fails} -body {
    set d [fresh]
    record $d a_cm1_0 {-1e4 1e3 20e6} $cx30 $cf75
    lassign [run $d a cm1] rc out
    list $rc [string match "*not negative feedback*" $out] [fig $out pm_deg]
} -result {1 1 none}

test loop-post-9 {a configuration or phase with no record fails} -body {
    set d [fresh]
    record $d a_cm1_0 $dm65 $cx30 $cf75
    lassign [run $d "a b" cm1] rc1 out1
    lassign [run $d a "cm1 cm2"] rc2 out2
    list $rc1 [string match "*no record for b in cm1*" $out1] $rc2 [string match "*no record for a in cm2*" $out2] \
        [fig $out1 pm_deg] [fig $out2 pm_deg]
} -result {1 1 1 1 none none}

test loop-post-10 {a garbled record, a missing column and a missing argument fail} -body {
    set d [fresh]
    record $d a_cm1_0 $dm65 $cx30 $cf75
    set fh [open [file join $d loop_a_cm1_0.txt] a]; puts $fh "1e10 x"; close $fh
    lassign [run $d a cm1] rc1 out1
    set d2 [fresh]
    record $d2 a_cm1_0 $dm65 $cx30 $cf75
    set fh [open [file join $d2 loop_a_cm1_0.txt] r]; set txt [read $fh]; close $fh
    set fh [open [file join $d2 loop_a_cm1_0.txt] w]
    puts -nonewline $fh [regsub {cf_ir_im} $txt {cf_xx_im}]; close $fh
    lassign [run $d2 a cm1] rc2 out2
    lassign [run $d2 a] rc3 out3
    list $rc1 [string match "*values for*" $out1] $rc2 [string match "*no column 'cf_ir_im'*" $out2] \
        $rc3 [string match "*usage*" $out3]
} -result {1 1 1 1 1 1}

test loop-post-11 {listed levels must all be there; present ones pass} -body {
    set d [fresh]
    record $d a_cm1_0 $dm65 $cx30 $cf75
    record $d a_cm1_0.5 $dm52 $cx30 $cf75
    lassign [run $d a:0,0.5 cm1] rc1 out1
    lassign [run $d a:-0.5,0,0.5 cm1] rc2 out2
    set p52 [lindex [known_pm $::dm52] 0]
    list $rc1 [near [fig $out1 pm_a_deg] $p52 0.2] $rc2 [string match "*no record for a in cm1 at level -0.5*" $out2] \
        [fig $out2 pm_deg]
} -result {0 1 1 1 none}

cleanupTests
