# ----------------------------------------------------------------------------
# linearity.tcl  INL and DNL of every code from a slow ramp
# ----------------------------------------------------------------------------
# tclsh meas/linearity.tcl RAMP [TABLE]
# RAMP holds "vin_v code" a line with vin rising; TABLE, if given, gets "code inl dnl" a line.
namespace eval linearity {
    variable lsb [expr {1.0 / 1024.0}]
}

proc linearity::read_ramp {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set f [open $path]
    set rows {}
    set n 0
    set last -1e9
    foreach line [split [read $f] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign $line v c
        if {[llength $line] != 2 || ![string is double -strict $v] || ![string is integer -strict $c]} {
            close $f
            error "$path:$n: bad ramp line \"$line\""
        }
        if {$v <= $last} { close $f; error "$path:$n: the input does not rise" }
        set last $v
        lappend rows [list $v $c]
    }
    close $f
    if {[llength $rows] < 2} { error "$path: no ramp" }
    return $rows
}

# Transition level of code k: midway between the last input below k and the first at or above
# it. Codes 1 .. 1023; a code the ramp never reaches has no level.
proc linearity::transitions {rows} {
    set t [dict create]
    set prev_v ""
    set top -1
    foreach r $rows {
        lassign $r v c
        if {$prev_v ne "" && $c > $top} {
            for {set k [expr {$top + 1}]} {$k <= $c} {incr k} {
                if {$k >= 1 && $k <= 1023} { dict set t $k [expr {0.5 * ($prev_v + $v)}] }
            }
        }
        if {$c > $top} { set top $c }
        set prev_v $v
    }
    return $t
}

# {code inl dnl} for codes 1 .. 1022 against the ideal levels (k - 512) LSB; a code the ramp
# skips has DNL -1. The ramp must reach below code 1 and above code 1022.
proc linearity::inl_dnl {rows} {
    variable lsb
    set t [transitions $rows]
    foreach k {1 1023} {
        if {![dict exists $t $k]} { error "the ramp does not cross code $k's edge" }
    }
    if {[lindex $rows 0 1] >= 1} { error "the ramp starts above code 0" }
    set out {}
    for {set k 1} {$k <= 1022} {incr k} {
        set inl [expr {([dict get $t $k] - ($k - 512) * $lsb) / $lsb}]
        set dnl [expr {([dict get $t [expr {$k + 1}]] - [dict get $t $k]) / $lsb - 1.0}]
        lappend out [list $k $inl $dnl]
    }
    return $out
}

proc linearity::worst {table column} {
    set w 0.0
    foreach r $table {
        set x [lindex $r $column]
        if {abs($x) > abs($w)} { set w $x }
    }
    return $w
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] ni {1 2}} { error "usage: linearity.tcl RAMP \[TABLE\]" }
        set tab [linearity::inl_dnl [linearity::read_ramp [lindex $argv 0]]]
        if {[llength $argv] == 2} {
            set f [open [lindex $argv 1] w]
            foreach r $tab { puts $f [format "%d %.4f %.4f" {*}$r] }
            close $f
        }
        puts [format "inl_lsb = %.3f" [linearity::worst $tab 1]]
        puts [format "dnl_lsb = %.3f" [linearity::worst $tab 2]]
    } msg]} {
        puts stderr "linearity: $msg"
        exit 1
    }
}
