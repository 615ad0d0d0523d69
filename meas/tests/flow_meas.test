# ----------------------------------------------------------------------------
# flow_meas.test  tests of the routed sequencer's figures
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow_meas.tcl]

set keys {setup_slack hold_slack antenna}
proc report {lines} {
    set text "OpenROAD 26Q2\n\[INFO ANT-0002\] Found 0 net violations.\n"
    foreach l $lines { append text "flow: $l\n" }
    makeFile $text rep[incr ::n].log
}
proc parsed {lines} { flow_meas::read_report [report $lines] $::keys }
set n 0
set base {{setup_slack = 15.7} {hold_slack = 0.67} {antenna = 0}}

# ---------------------------------------------------------------- reports
test flow-1 {the worst of setup and hold, in either order} -body {
    list [flow_meas::slack [parsed [concat $base end]]] \
         [flow_meas::slack [parsed {{setup_slack = -0.2} {hold_slack = 0.3} {antenna = 2} end}]]
} -result {0.67 -0.2}
test flow-2 {a report cut before its end fails} -body {
    flow_meas::read_report [report $base] $keys
} -returnCodes error -match glob -result {*stops before its end}
test flow-3 {a missing figure fails} -body {
    parsed {{setup_slack = 15.7} {antenna = 0} end}
} -returnCodes error -match glob -result {*no hold_slack}
test flow-4 {a garbled number fails} -body {
    parsed {{setup_slack = 15,7} {hold_slack = 0.67} {antenna = 0} end}
} -returnCodes error -match glob -result {*no number*}
test flow-5 {an unread report line fails} -body {
    parsed [concat $base {{c2o sw[2] R sideways 1.0} end}]
} -returnCodes error -match glob -result {*unread line*}
test flow-6 {a missing report fails} -body {
    flow_meas::read_report [file join [temporaryDirectory] none.log] $keys
} -returnCodes error -match glob -result {*no such file*}

# ---------------------------------------------------------------- output skew
# sw[2] against sw[3] and sw[0]: the fall of sw[2] is 3.0 ns (its F path), sw[3]'s 1.0 ns
set delays {
    {c2o sw[2] R fall 2.5} {c2o sw[2] F fall 3.0} {c2o sw[2] R rise 2.0}
    {c2o sw[3] R fall 1.0} {c2o sw[3] F fall 0.9} {c2o sw[3] F rise 2.2}
    {c2o sw[0] F fall 2.8} {c2o sw[0] R rise 1.0}
}
test flow-7 {clock to output is the longer of the two launching edges, in either order} -body {
    set r [parsed [concat $base $delays end]]
    list [flow_meas::c2o $r sw\[2\] fall] [flow_meas::c2o $r sw\[3\] fall]
} -result {3.0 1.0}
test flow-8 {the largest skew over pairs and transitions, with its sign, in either order} -body {
    set r [parsed [concat $base $delays end]]
    list [flow_meas::skew $r {{sw[2] sw[3]} {sw[2] sw[0]}}] \
         [flow_meas::skew $r {{sw[2] sw[0]} {sw[2] sw[3]}}] \
         [flow_meas::skew $r {{sw[3] sw[2]}}]
} -result {{2.0 {sw[2]} {sw[3]} fall 2.0} {2.0 {sw[2]} {sw[3]} fall 2.0} {2.0 {sw[3]} {sw[2]} fall -2.0}}
test flow-9 {a port with no path for a transition fails} -body {
    flow_meas::skew [parsed [concat $base {{c2o sw[2] R fall 2.5} {c2o sw[3] R fall 1.0} end}]] \
        {{sw[2] sw[3]}}
} -returnCodes error -match glob -result {no rise path to sw*}

# ---------------------------------------------------------------- DRC
test flow-10 {the router's markers are counted, and a clean report counts none} -body {
    set dirty [makeFile "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\nviolation type: Metal Spacing\n  srcs: net3\n" drt.rpt]
    set clean [makeFile "" drt0.rpt]
    list [flow_meas::router_markers $dirty] [flow_meas::router_markers $clean]
} -result {2 0}
test flow-11 {KLayout's markers are counted} -body {
    set db [makeFile "<?xml version=\"1.0\"?>\n<report-database>\n <items>\n  <item>\n   <category>m1.2</category>\n  </item>\n  <item>\n   <category>li.3</category>\n  </item>\n </items>\n</report-database>\n" drc.lyrdb]
    flow_meas::klayout_markers $db
} -result 2
test flow-12 {a report database cut short fails} -body {
    flow_meas::klayout_markers [makeFile "<?xml version=\"1.0\"?>\n<report-database>\n <items>\n" drc1.lyrdb]
} -returnCodes error -match glob -result {*not a whole report database}

cleanupTests
