# ----------------------------------------------------------------------------
# flow.tcl  the sequencer through ORFS, and its sign-off figures
# ----------------------------------------------------------------------------
# tclsh runs the flow and prints the figures. OpenROAD runs this same file once for each
# corner (FLOW_CORNER set) to report the routed design at that corner alone.

# ---------------------------------------------------------------- report at one corner
if {[info exists ::env(FLOW_CORNER)]} {
    set results $::env(FLOW_RESULTS)
    read_liberty $::env(FLOW_LIB)
    read_db $results/6_final.odb
    # The SDC holds the 5 % derate (set_timing_derate -early 0.95, -late 1.05).
    read_sdc $::env(FLOW_SDC)
    set_propagated_clock [all_clocks]
    read_spef $results/6_final.spef

    report_checks -path_delay min_max -format full_clock_expanded
    puts "flow: setup_slack = [worst_slack -max]"
    puts "flow: hold_slack = [worst_slack -min]"
    # The violators' report comes first: without it the fanout count crashes OpenROAD 26Q2.
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    puts "flow: max_slew = [sta::max_slew_violation_count]"
    puts "flow: max_cap = [sta::max_capacitance_violation_count]"
    puts "flow: max_fanout = [sta::max_fanout_violation_count]"
    puts "flow: antenna = [check_antennas]"

    set block [ord::get_db_block]
    set dbu   [[ord::get_db_tech] getDbUnitsPerMicron]
    set die   [$block getDieArea]
    puts "flow: die_area = [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]"
    set cells 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] eq "CORE"} {
            set cells [expr {$cells + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
        }
    }
    puts "flow: cell_area = $cells"

    # clock to output of every switch enable, from each clock edge to each output edge
    set half [expr {[get_property [get_clocks clk] period] / 2}]
    foreach port [get_ports sw*] {
        set name [get_full_name $port]
        foreach edge {R F} from {-rise_from -fall_from} launch [list 0.0 $half] {
            foreach tr {rise fall} to {-rise_to -fall_to} {
                foreach path [find_timing_paths $from [get_clocks clk] $to $port -path_delay max] {
                    set arrival [get_property [lindex [get_property $path points] end] arrival]
                    puts "flow: c2o $name $edge $tr [expr {$arrival - $launch}]"
                }
            }
        }
    }
    puts "flow: end"
    exit
}

# ---------------------------------------------------------------- stock flow
set root  [file normalize [file join [file dirname [info script]] ..]]
set work  $root/build/flow
set orfs  [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work OKERA_ROOT=$root]
source $root/meas/flow_meas.tcl

# Every run starts from nothing, so that no result of an older RTL, SDC or configuration stays.
file delete -force $work
file mkdir $work

proc fail {msg} {
    puts stderr "flow: $msg"
    exit 1
}

proc orfs_var {name} {
    if {![regexp -line "^$name: (.*)$" [exec {*}$::orfs print-$name 2>@1] - value]} {
        fail "ORFS does not give $name"
    }
    return [string trim $value]
}

set t0 [clock seconds]
if {[catch {exec {*}$orfs finish drc >$work/flow.log 2>@1}]} {
    fail "the stock flow stopped (build/flow/flow.log):\n[exec tail -20 $work/flow.log]"
}
puts "flow wall time: [expr {[clock seconds] - $t0}] s"

set results [orfs_var RESULTS_DIR]
set reports [orfs_var REPORTS_DIR]

# ---------------------------------------------------------------- reports
# Sign-off takes each corner alone, so one OpenROAD session a corner.
set keys {setup_slack hold_slack max_slew max_cap max_fanout antenna die_area cell_area}
foreach corner {slow fast} {
    set log $work/report_$corner.log
    set vars [list FLOW_CORNER=$corner FLOW_LIB=[orfs_var [string toupper $corner]_LIB_FILES] \
                 FLOW_RESULTS=$results FLOW_SDC=$root/flow/okera_seq.sdc]
    if {[catch {exec env {*}$vars openroad -no_init -exit [info script] >$log 2>@1}]} {
        fail "the $corner report stopped ($log):\n[exec tail -20 $log]"
    }
    if {[catch {flow_meas::read_report $log $keys} report($corner)]} { fail $report($corner) }
}

# ---------------------------------------------------------------- figures
# violations: the detailed router's DRC markers, KLayout's DRC of the GDS, antenna violations,
# and nets over Liberty's or the SDC's max slew, max capacitance or max fanout at either corner
if {[catch {
    set router  [flow_meas::router_markers $reports/5_route_drc.rpt]
    set klayout [flow_meas::klayout_markers $reports/6_drc.lyrdb]
} msg]} { fail $msg }
set violations [expr {$router + $klayout}]
puts "router DRC markers: $router, KLayout DRC markers: $klayout"
foreach corner {slow fast} {
    set v [dict get $report($corner) values]
    foreach k {antenna max_slew max_cap max_fanout} {
        set n [expr {int([dict get $v $k])}]
        puts "$corner $k violations: $n"
        incr violations $n
    }
    puts "$corner setup slack [dict get $v setup_slack] ns, hold slack [dict get $v hold_slack] ns"
}

# Each constant-potential switch against its partners on the same capacitor.
set pairs {
    {sw[14] sw[12]}
    {sw[9]  sw[10]}
    {sw[2]  sw[3]}  {sw[2] sw[4]}  {sw[2] sw[0]}
}
if {[catch {flow_meas::skew $report(slow) $pairs} skew]} { fail $skew }
lassign $skew skew_ns first second tr signed
puts [format "largest output skew at slow: %s against %s, %s, %+.3f ns" $first $second $tr $signed]
puts "cell area: [dict get $report(slow) values cell_area] um2"

set figures [join [list \
    "violations = $violations" \
    [format "slack_slow_ns = %.3f" [flow_meas::slack $report(slow)]] \
    [format "slack_fast_ns = %.3f" [flow_meas::slack $report(fast)]] \
    [format "area_um2 = %.1f" [dict get $report(slow) values die_area]] \
    [format "sw_skew_ns = %.3f" $skew_ns]] \n]
puts $figures
set f [open $work/figures.txt w]
puts $f $figures
close $f
