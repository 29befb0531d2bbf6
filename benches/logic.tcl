# Calibration logic bench

namespace eval logic_bench {
    variable testbenches {
        logic {rtl/pld_logic_tb.sv rtl/pld_sar.sv rtl/pld_model.sv}
        reset {rtl/pld_sar_reset_tb.sv rtl/pld_sar.sv}
    }
}

proc logic_bench::say {message} {
    puts stderr "logic: $message"
}

proc logic_bench::fail {message} {
    return -code error -errorcode {LOGIC_BENCH} "logic: $message"
}

# Read one figure that a testbench printed exactly once
proc logic_bench::figure {output name source} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^$name = (.*)\$" $line -> value]} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] == 0} {
        fail "$source printed no '$name = N' line"
    }
    if {[llength $values] > 1} {
        fail "$source printed '$name' [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is digit -strict $value]} {
        fail "$source printed '$name = $value', not a count"
    }
    return [scan $value %d]
}

# Compile one testbench from the sources under the starting folder and run it
proc logic_bench::run {name folder} {
    variable testbenches
    set sources {}
    foreach path [dict get $testbenches $name] {
        if {![file readable $path]} {
            fail "cannot read $path under [pwd]"
        }
        lappend sources [file normalize $path]
    }
    set compiled [file join $folder $name.vvp]
    file delete $compiled
    say "compiling $name from [join [dict get $testbenches $name] {, }]"
    if {[catch {exec iverilog -g2012 -o $compiled {*}$sources 2>@1} message]} {
        fail "iverilog failed on $name: $message"
    }

    say "running $name"
    set log [file join $folder $name.log]
    set status [catch {exec vvp -n $compiled >$log 2>@1} message]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    foreach line [split $output \n] {
        if {[string match "FAIL *" $line]} {
            say "$name: $line"
        }
    }
    if {$status != 0} {
        fail "vvp failed on $name: [string trim $message]; see $log"
    }
    if {![regexp {\$finish called} $output]} {
        fail "$name did not reach its \$finish; see $log"
    }
    return $output
}

proc logic_bench::main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set"
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    file mkdir $folder

    # Calibrate the model across the trim span
    set output [run logic $folder]
    set logic_failures [figure $output failures pld_logic_tb]
    say "pld_logic_tb: $logic_failures failed checks"

    # Reset the controller at power-up and in every cycle
    set output [run reset $folder]
    set reset_failures [figure $output failures pld_sar_reset_tb]
    set unknown_outputs [figure $output unknown_outputs pld_sar_reset_tb]
    say "pld_sar_reset_tb: $reset_failures failed checks, $unknown_outputs unknown outputs"

    puts "failures = [expr {$logic_failures + $reset_failures}]"
    puts "unknown_outputs = $unknown_outputs"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic_bench::main} message]} {
        puts stderr $message
        exit 1
    }
}
