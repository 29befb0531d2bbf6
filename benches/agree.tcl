# Model agreement bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]

namespace eval agree {
    # The first level also carries the 300 ns of settling from the operating point
    variable levels {-45 -30 -10}
    variable settle 300e-9
    variable hold 120e-9
    variable window 10e-9
}

proc agree::say {message} {
    puts stderr "agree: $message"
}

proc agree::setting {environment key} {
    if {![dict exists $environment $key] || [dict get $environment $key] eq ""} {
        model::fail "$key is not set; run this bench through signoff"
    }
    return [dict get $environment $key]
}

# List the levels as {dbm start end}
proc agree::schedule {} {
    variable levels
    variable settle
    variable hold
    set schedule {}
    set start 0.0
    set end [expr {$settle + $hold}]
    foreach dbm $levels {
        lappend schedule [list $dbm $start $end]
        set start $end
        set end [expr {$end + $hold}]
    }
    return $schedule
}

# Write the whole-detector deck
proc agree::deck {folder header netlist} {
    set schedule [schedule]
    set lines [list "PukLogDetect model agreement, whole detector" ""]
    lappend lines {*}[model::includes $header $netlist {pld_chain pld_core}] "" \
        "* supply and bias reference" \
        "vdd vdd 0 {vdd}" \
        "vss vss 0 0" \
        "ibias vdd ibias 20u" "" \
        "* Hold the trim at code 64 with tie levels, the short switch open and the latch clock stopped" \
        "* The nominal calibration at typical ends at code 64." \
        "xcore rfin vout ibias vss vss vss vss vss vss vdd vss vss vss cmp vdd vss pld_core" \
        "cload vout vss 1p" "" \
        "* 900 MHz from 50 ohm, a 1 ns ramp into each level" \
        {*}[model::stepped_source $schedule $model::ramp] "" \
        ".option method=gear reltol=1e-3" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=8" \
        "save v(vout)" \
        "tran $model::max_step [format %.6g [lindex $schedule end 2]] 0 $model::max_step" \
        "wrdata transistors.dat v(vout)" \
        "let transient_end = time\[length(time) - 1\]" \
        "echo \"model: transient_end \$&transient_end\"" \
        ".endc" \
        ".end"
    return [model::write_deck [file join $folder transistors.sp] $lines]
}

# Average VOUT over the last 10 ns of each level, in mV
proc agree::outputs {path} {
    variable window
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set vout [measure::column $table v(vout)]
    set points {}
    foreach level [schedule] {
        lassign $level dbm start end
        lappend points [list $dbm [expr {1e3 * [model::window_mean $times $vout [expr {$end - $window}] $end]}]]
    }
    return $points
}

proc agree::main {environment} {
    set folder [file normalize [setting $environment SIGNOFF_DIR]]
    set header [file normalize [setting $environment SIGNOFF_HEADER]]
    set netlist [file normalize [setting $environment SIGNOFF_NETLIST]]
    set corner [setting $environment SIGNOFF_CORNER]

    # Start the transistors, then make and sweep the model beside them
    set deck [deck $folder $header $netlist]
    say "simulating [file tail $deck] at -45, -30 and -10 dBm beside the model"
    set run [model::start $deck]
    if {[catch {
        set params [model::parameters $folder $header $netlist $corner]
        set points [model::sweep $folder $params]
    } message options]} {
        # Stop the transistor run, which this bench started
        catch {exec kill [pid [lindex $run 0]]}
        catch {close [lindex $run 0]}
        return -options $options $message
    }
    set seconds [model::finish $run]
    say "[file tail $deck] ran for [format %.1f $seconds] s by the wall clock"
    model::log_values [file rootname $deck].log transient_end
    set transistors [outputs [file join $folder transistors.dat]]

    # Compare the model with the transistors
    set result [model::agreement $points $transistors]
    set names {-45 m45 -30 m30 -10 m10}
    measure::figure error_abs_db [dict get $result levels -30 error_db]
    measure::figure error_low_abs_db [dict get $result levels -45 error_db]
    measure::figure error_high_abs_db [dict get $result levels -10 error_db]
    foreach {dbm label} $names {
        measure::figure model_${label}_mv [dict get $result levels $dbm model]
    }
    foreach {dbm label} $names {
        measure::figure transistor_${label}_mv [dict get $result levels $dbm transistor]
    }
    measure::figure transistor_slope_mv_db [dict get $result slope]
}

if {[catch {agree::main [array get env]} message]} {
    agree::say $message
    exit 1
}
