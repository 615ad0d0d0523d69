# ----------------------------------------------------------------------------
# flow_meas.tcl  figures of the sequencer's routed layout
# ----------------------------------------------------------------------------
namespace eval flow_meas {}

# ---------------------------------------------------------------- corner reports
# OpenROAD's log of one corner holds lines "flow: NAME = VALUE", "flow: c2o PORT EDGE
# TRANSITION NS" and a closing "flow: end"; everything else in the log is ignored. Returns a
# dict with the key values (dict) and the clock-to-output delays (dict PORT -> TRANSITION ->
# EDGE -> ns).
proc flow_meas::read_report {file keys} {
    set f [open $file]
    set text [read $f]
    close $f
    set values [dict create]
    set delays [dict create]
    set ended 0
    foreach line [split $text \n] {
        if {![regexp {^flow: (.*)$} $line - body]} { continue }
        if {$ended} { error "$file: a line after the end: $line" }
        if {$body eq "end"} {
            set ended 1
        } elseif {[regexp {^c2o (\S+) ([RF]) (rise|fall) (\S+)$} $body - port edge tr ns]} {
            if {![string is double -strict $ns]} { error "$file: no number in: $line" }
            dict set delays $port $tr $edge $ns
        } elseif {[regexp {^(\w+) = (\S+)$} $body - name value]} {
            if {![string is double -strict $value]} { error "$file: no number in: $line" }
            dict set values $name $value
        } else {
            error "$file: unread line: $line"
        }
    }
    if {!$ended} { error "$file: the report stops before its end" }
    foreach k $keys {
        if {![dict exists $values $k]} { error "$file: no $k" }
    }
    dict create values $values delays $delays
}

# Worst of setup and hold.
proc flow_meas::slack {report} {
    set v [dict get $report values]
    expr {min([dict get $v setup_slack], [dict get $v hold_slack])}
}

# ---------------------------------------------------------------- DRC
# The detailed router's report: one "violation type:" line a marker (empty when clean).
proc flow_meas::router_markers {file} {
    set f [open $file]
    set text [read $f]
    close $f
    regexp -all -line {^\s*violation type:} $text
}

# KLayout's report database: one <item> a marker. A file cut short is not a clean one.
proc flow_meas::klayout_markers {file} {
    set f [open $file]
    set text [read $f]
    close $f
    if {![string match "*</report-database>*" $text]} { error "$file: not a whole report database" }
    regexp -all {<item>} $text
}

# ---------------------------------------------------------------- output skew
# Clock to output of PORT for a transition: the longest over both launching edges.
proc flow_meas::c2o {report port tr} {
    set d [dict get $report delays]
    if {![dict exists $d $port $tr]} { error "no $tr path to $port" }
    set worst {}
    dict for {edge ns} [dict get $d $port $tr] {
        if {$worst eq "" || $ns > $worst} { set worst $ns }
    }
    return $worst
}

# The largest |delay(first) - delay(second)| over PAIRS (each {first second}) and both output
# transitions. Returns {ns first second transition signed}, signed being first minus second.
proc flow_meas::skew {report pairs} {
    set best {}
    foreach pair $pairs {
        lassign $pair a b
        foreach tr {rise fall} {
            set diff [expr {[c2o $report $a $tr] - [c2o $report $b $tr]}]
            if {$best eq "" || abs($diff) > [lindex $best 0]} {
                set best [list [expr {abs($diff)}] $a $b $tr $diff]
            }
        }
    }
    if {$best eq ""} { error "no pair to compare" }
    return $best
}
