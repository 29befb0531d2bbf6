# Flow bench

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "flow bench: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set; run this bench through signoff"
}
set out [file join [file normalize $env(SIGNOFF_DIR)] flow]

# Run the flow and keep its progress apart from the figures
set pipe [open |[list [info nameofexecutable] [file join $root flow run.tcl] $out 2>@stderr] r]
set figures [dict create]
while {[gets $pipe line] >= 0} {
    if {[regexp {^(violations|setup_slack_ns|hold_slack_ns) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
    } else {
        puts stderr $line
    }
}
if {[catch {close $pipe} message]} {
    fail "flow/run.tcl failed: $message"
}

# Pass the figures through once all three are read
foreach name {violations setup_slack_ns hold_slack_ns} {
    if {![dict exists $figures $name]} {
        fail "flow/run.tcl printed no $name"
    }
    if {![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} [dict get $figures $name]]} {
        fail "$name is '[dict get $figures $name]', not a number"
    }
}
foreach name {violations setup_slack_ns hold_slack_ns} {
    puts "$name = [dict get $figures $name]"
}
