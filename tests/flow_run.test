# Flow script tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
source [file join $project flow run.tcl]

proc case {name} {
    flow::read_file [file join $::here cases $name]
}

set route_log [case flow_route.log]
set route_report [case flow_route_drc.rpt]
set timing [case flow_timing.log]
set drc_log [case flow_drc.log]
set drc_report [case flow_drc.lyrdb]

# Write a DRC item for the report
proc item {rule} {
    return "  <item>\n   <category>'$rule'</category>\n   <cell>pld_sar</cell>\n  </item>\n"
}

test flow-route-last {the last count of the route log is taken, with the report's two entries} -body {
    flow::route_violations $route_log $route_report
} -result 2

test flow-route-report-higher {a report with more entries than the log's count wins} -body {
    flow::route_violations $route_log "${route_report}violation type: Metal Spacing\n"
} -result 3

test flow-route-log-higher {a log count above the report's entries wins} -body {
    flow::route_violations [string map {"violations = 2." "violations = 4."} $route_log] $route_report
} -result 4

test flow-route-no-count {a route log without a count fails} -body {
    flow::route_violations [regsub -all {Number of violations} $route_log {Violations}] ""
} -returnCodes error -result {flow: the route log reports no violation count}

test flow-timing-known {worst setup and hold slack, a slew violation and the antenna count are read} -body {
    flow::corner_timing $timing slow
} -result {max 13.3753 min 0.3789 drives 1 antennas 0}

test flow-timing-antennas {an antenna count is read} -body {
    dict get [flow::corner_timing [string map {"Found 0 net" "Found 3 net"} $timing] slow] antennas
} -result 3

test flow-timing-inf {an unconstrained worst slack fails} -body {
    flow::corner_timing [string map {"slack min 0.3789" "slack min INF"} $timing] slow
} -returnCodes error -result {flow: slow: worst min slack is 'INF'}

test flow-timing-untimed-clkc {an output with no hold check fails} -body {
    flow::corner_timing [string map {"clkc 13.375300 0.492719" "clkc 13.375300 INF"} $timing] slow
} -returnCodes error -result {flow: slow: output clkc is not timed (setup 13.375300, hold INF)}

test flow-timing-missing-output {an output left out of the report fails} -body {
    flow::corner_timing [string map {"port done 13.712281 25.927055\n" ""} $timing] slow
} -returnCodes error -result {flow: slow: no slack reported for output done}

test flow-timing-unconstrained {a warning from the constraint check fails} -body {
    flow::corner_timing [string map {"setup check begins\n" \
        "setup check begins\nWarning: There are 2 unconstrained endpoints.\n"} $timing] slow
} -returnCodes error -result {flow: slow: Warning: There are 2 unconstrained endpoints.}

test flow-timing-cut-short {a session that stopped early fails} -body {
    flow::corner_timing [string map {"slow timing done" ""} $timing] slow
} -returnCodes error -result {flow: the slow timing run stopped early}

test flow-timing-other-corner {a session of the other corner fails} -body {
    flow::corner_timing $timing fast
} -returnCodes error -result {flow: the fast timing run stopped early}

test flow-timing-no-drive-check {a session without the drive check fails} -body {
    flow::corner_timing [string map {"drive check ends" ""} $timing] slow
} -returnCodes error -result {flow: slow: the drive limit check did not run}

test flow-timing-no-antenna-check {a session without the antenna count fails} -body {
    flow::corner_timing [string map {"Found 0 net violations" ""} $timing] slow
} -returnCodes error -result {flow: slow: no antenna count}

test flow-drc-clean {a clean kit DRC reads zero} -body {
    flow::drc_errors $drc_log $drc_report
} -result 0

test flow-drc-report-higher {report items above the log's count win} -body {
    flow::drc_errors [string map {"errors: 0" "errors: 1"} $drc_log] \
        [string map [list " <items>\n" " <items>\n[item M1.a][item M2.a]"] $drc_report]
} -result 2

test flow-drc-log-higher {a log count above the report's items wins} -body {
    flow::drc_errors [string map {"errors: 0" "errors: 3"} $drc_log] \
        [string map [list " <items>\n" " <items>\n[item M1.a]"] $drc_report]
} -result 3

test flow-drc-no-count {a DRC log without a count fails} -body {
    flow::drc_errors "DRC: batch mode\n" $drc_report
} -returnCodes error -result {flow: the DRC log gives no error count}

test flow-drc-garbled-report {a DRC report that is not a report database fails} -body {
    flow::drc_errors $drc_log "garbled\n"
} -returnCodes error -result {flow: the DRC report is not a report database}

# Run the script itself on arguments that it must refuse before the flow starts
proc run_script {args} {
    set status [catch {exec tclsh [file join $::project flow run.tcl] {*}$args 2>@1} output]
    set output [regsub {\nchild process exited abnormally$} $output ""]
    return [list $status [lindex [split $output \n] end]]
}

test flow-script-usage {the script refuses to run without an output folder} -body {
    run_script
} -result {1 {flow: usage: tclsh flow/run.tcl OUTDIR}}

test flow-script-sources {the script refuses an output folder among the sources} -body {
    run_script [file join $project flow out]
} -result [list 1 "flow: [file join $project flow out] lies in the project's sources; give a folder under build/ or outside"]

test flow-script-flow-home {the script refuses an output folder inside the OpenROAD flow} -body {
    run_script [file join $env(FLOW_HOME) out]
} -result [list 1 "flow: [file normalize [file join $env(FLOW_HOME) out]] lies in the OpenROAD flow"]

cleanupTests
