# Unit tests

package require tcltest

set failures 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failures [expr {max($::failures, $numTests(Failed))}]
}

tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -verbose {pass error} {*}$argv
tcltest::runAllTests
if {$failures > 0} {
    puts "unit tests: $failures failed"
    exit 1
}
puts "unit tests: all passed"
