# Flow bench tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pld_flow_bench_[pid]]
file delete -force $scratch
file mkdir [file join $scratch tree benches] [file join $scratch tree flow]
file copy [file join $project benches flow.tcl] [file join $scratch tree benches flow.tcl]

# Stand in for the flow script
# It notes the folder it was given, prints what a test names and exits with the code it is given.
set channel [open [file join $scratch tree flow run.tcl] w]
puts $channel {
set channel [open $env(STUB_SEEN) w]
puts $channel [lindex $argv 0]
close $channel
puts "flow: running the OpenROAD flow"
puts -nonewline $env(STUB_OUTPUT)
exit $env(STUB_EXIT)
}
close $channel

proc run_bench {output {code 0} {folder ""}} {
    set seen [file join $::scratch seen]
    file delete $seen
    if {$folder eq ""} {
        set folder [file join $::scratch run]
    }
    array set ::env [list STUB_OUTPUT $output STUB_EXIT $code STUB_SEEN $seen SIGNOFF_DIR $folder]
    set status [catch {exec tclsh [file join $::scratch tree benches flow.tcl] 2>@1} text]
    foreach key {STUB_OUTPUT STUB_EXIT STUB_SEEN SIGNOFF_DIR} {
        unset ::env($key)
    }
    set given ""
    if {[file exists $seen]} {
        set channel [open $seen r]
        set given [string trim [read $channel]]
        close $channel
    }
    return [list $status $text $given]
}

test flow-bench-pass {the three figures pass through and the flow runs in the bench's own folder} -body {
    lassign [run_bench "violations = 0\nsetup_slack_ns = 13.3753\nhold_slack_ns = 0.0991\n"] status text given
    list $status [lsearch -all -inline -regexp [split $text \n] { = }] [expr {$given eq [file join $scratch run flow]}]
} -result {0 {{violations = 0} {setup_slack_ns = 13.3753} {hold_slack_ns = 0.0991}} 1}

test flow-bench-negative {a negative slack passes through with its sign} -body {
    lassign [run_bench "violations = 2\nsetup_slack_ns = -0.5\nhold_slack_ns = -0.02\n"] status text
    list $status [lsearch -all -inline -regexp [split $text \n] { = }]
} -result {0 {{violations = 2} {setup_slack_ns = -0.5} {hold_slack_ns = -0.02}}}

test flow-bench-missing {a figure that the flow did not print fails the bench} -body {
    lassign [run_bench "violations = 0\nsetup_slack_ns = 13.3753\n"] status text
    list $status [regexp {printed no hold_slack_ns} $text] [regexp {violations = } $text]
} -result {1 1 0}

test flow-bench-garbled {a figure that is not a number fails the bench} -body {
    lassign [run_bench "violations = 0\nsetup_slack_ns = INF\nhold_slack_ns = 0.1\n"] status text
    list $status [regexp {setup_slack_ns is 'INF', not a number} $text]
} -result {1 1}

test flow-bench-flow-fails {a flow that exits non-zero fails the bench} -body {
    lassign [run_bench "violations = 0\nsetup_slack_ns = 1\nhold_slack_ns = 1\n" 1] status text
    list $status [regexp {flow/run.tcl failed} $text] [regexp {violations = } $text]
} -result {1 1 0}

test flow-bench-outside-signoff {the bench refuses to run without its folder} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    set status [catch {exec tclsh [file join $scratch tree benches flow.tcl] 2>@1} text]
    list $status [regexp {SIGNOFF_DIR is not set} $text]
} -result {1 1}

cleanupTests
file delete -force $scratch
