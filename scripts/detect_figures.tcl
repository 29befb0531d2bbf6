# Detector figures

source [file join [file dirname [info script]] measure.tcl]

# Average the last 10 ns of each level, nine RF cycles
set average_window 10e-9

proc level_name {dbm} {
    return [string map {- m . p} [format %g [expr {round($dbm * 100) / 100.0}]]]
}

proc figures {average_window path} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set vout [measure::column $table v(vout)]

    # Find the three RF levels
    set levels {}
    foreach plateau [measure::plateaus $times [measure::column $table v(level_dbm)] 20e-9] {
        if {[lindex $plateau 0] > -150} {
            lappend levels $plateau
        }
    }
    if {[llength $levels] != 3} {
        measure::fail "found [llength $levels] RF levels, not 3"
    }

    # Check calibration ended first
    set calibration [measure::calibration $table]
    set done [dict get $calibration done]
    measure::figure done_us [dict get $calibration done_us]
    measure::figure code [dict get $calibration code] %d
    if {$done > [lindex $levels 0 1]} {
        measure::fail "DONE rises at $done s, after the first RF level starts"
    }

    # Read the output at the end of each level
    set powers {}
    set outputs {}
    foreach plateau $levels {
        lassign $plateau dbm start end
        set out [measure::mean_over $times $vout [expr {$end - $average_window}] $end]
        measure::figure out_[level_name $dbm]_mv [expr {$out * 1e3}]
        lappend powers $dbm
        lappend outputs [expr {$out * 1e3}]
    }

    set fit [measure::log_step $powers $outputs]
    measure::figure slope_mv_db [dict get $fit slope]
    measure::figure step_error_db [dict get $fit step_error]
    measure::figure step_error_abs_db [dict get $fit step_error_abs]

    # Average the supply current while detecting
    set from [lindex $levels 0 1]
    set to [lindex $levels end 2]
    set current [measure::mean_over $times [measure::column $table i(vdd)] $from $to]
    measure::figure idd_ma [expr {-$current * 1e3}]
}

measure::main detect_figures detect.dat [list figures $average_window]
