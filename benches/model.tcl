# Model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
source [file join $root scripts log_fit.tcl]

proc say {message} {
    puts stderr "model bench: $message"
}

proc setting {environment key} {
    if {![dict exists $environment $key] || [dict get $environment $key] eq ""} {
        model::fail "$key is not set; run this bench through signoff"
    }
    return [dict get $environment $key]
}

# Write the sweep as dBm and mV for plots
proc write_sweep {path points corner} {
    set channel [open $path w]
    puts $channel "# PukLogDetect model sweep at $corner, written by benches/model.tcl: dBm, VOUT in mV"
    foreach point $points {
        puts $channel [format "%d %.6g" {*}$point]
    }
    close $channel
}

proc main {environment} {
    set folder [file normalize [setting $environment SIGNOFF_DIR]]
    set header [setting $environment SIGNOFF_HEADER]
    set netlist [setting $environment SIGNOFF_NETLIST]
    set corner [setting $environment SIGNOFF_CORNER]
    set started [clock milliseconds]

    # Simulate the blocks and sweep the model
    set params [model::parameters $folder $header $netlist $corner]
    set points [model::sweep $folder $params]
    set data [file join $folder model_sweep.dat]
    write_sweep $data $points $corner
    say "wrote $data"

    # Fit the log law
    set fit [log_fit::fit $points]
    foreach side {low high} {
        if {[dict get $fit ${side}_open]} {
            say "the log error stays within 1 dB to the $side end of the sweep, so that end is the sweep's own"
        }
    }
    say [format "slope %.3f mV/dB, 1 dB range %.2f to %.2f dBm" [dict get $fit slope] [dict get $fit low] [dict get $fit high]]
    say "whole bench took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s by the wall clock"

    # Print the range and every parameter
    set parameters [model::read_parameters $params]
    measure::figure dr_db [dict get $fit span]
    measure::figure dr_low_dbm [dict get $fit low]
    measure::figure dr_high_dbm [dict get $fit high]
    measure::figure slope_mv_db [dict get $fit slope]
    measure::figure input_gain_db [dict get $parameters input_gain_db]
    set k 0
    foreach stage [dict get $parameters stages] {
        incr k
        measure::figure stage_${k}_gain_db [lindex $stage 0]
        measure::figure stage_${k}_limit_mv [lindex $stage 1]
    }
    foreach key {filter_ohm filter_tau_ns noise_uv} {
        measure::figure $key [dict get $parameters $key]
    }
}

if {[catch {main [array get env]} message]} {
    say $message
    exit 1
}
