# Log fit tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]
source [file join $scripts log_fit.tcl]
source [file join $scripts sweep.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pld_log_fit_[pid]]
file mkdir $scratch

# Known answers of the synthetic laws
# Each bend lies on a sweep point, so the error is exactly linear between
# points and the interpolated ends are exact. Signed errors are listed as
# dBm and dB pairs.
set known_answers {
    log_fit_ideal.dat {
        slope 8.0 intercept 560.0 low -58.83333333333333 high -3.0 span 55.83333333333333
        low_open 0 high_open 0 errors {-65 5.625 -60 1.875 -2.5 -1.25 5 -5.0}
    }
    log_fit_low_break.dat {
        slope 8.0 intercept 640.0 low -51.0 high 5.0 span 56.0
        low_open 0 high_open 1 errors {-65 -15.0 -52.5 -2.5 5 0.0}
    }
    log_fit_high_break.dat {
        slope 8.0 intercept 560.0 low -65.0 high -8.0 span 57.0
        low_open 1 high_open 0 errors {-65 0.0 -7.5 1.25 5 7.5}
    }
    log_fit_pure.dat {
        slope 8.0 intercept 560.0 low -65.0 high 5.0 span 70.0
        low_open 1 high_open 1 errors {-65 0.0 -27.5 0.0 5 0.0}
    }
    log_fit_two_spans_low.dat {
        slope 8.0 intercept 560.0 low -65.0 high -11.5 span 53.5
        low_open 1 high_open 0 errors {-12.5 0.0 -10 2.5 -7.5 0.0}
    }
    log_fit_two_spans_high.dat {
        slope 8.0 intercept 560.0 low -48.5 high 5.0 span 53.5
        low_open 0 high_open 1 errors {-52.5 0.0 -50 2.5 -47.5 0.0}
    }
    log_fit_window_break.dat {
        slope 8.0 intercept 561.8181818181818 low -65.0 high -28.772727272727273 span 36.22727272727273
        low_open 1 high_open 0 errors {-30 -0.22727272727272727 -27.5 2.272727272727273}
    }
}

# List where a fit in an interpreter departs from the known answers
# With reversed set, each sweep is given with the power falling.
proc misses {interpreter {reversed 0}} {
    set found {}
    foreach {name expected} $::known_answers {
        set path [file join $::cases $name]
        set order [expr {$reversed ? "lreverse" : "lindex"}]
        if {[catch {interp eval $interpreter "log_fit::fit \[$order \[log_fit::read_points [list $path]\]\]"} result]} {
            lappend found "$name: $result"
            continue
        }
        foreach key {slope intercept low high span} {
            set want [dict get $expected $key]
            set got [dict get $result $key]
            if {abs($got - $want) > 1e-6} {
                lappend found "$name: $key is $got, not $want"
            }
        }
        foreach key {low_open high_open} {
            if {[dict get $result $key] != [dict get $expected $key]} {
                lappend found "$name: $key is [dict get $result $key]"
            }
        }
        set errors [dict create]
        foreach pair [dict get $result errors] {
            dict set errors [expr {double([lindex $pair 0])}] [lindex $pair 1]
        }
        foreach {dbm want} [dict get $expected errors] {
            set got [dict get $errors [expr {double($dbm)}]]
            if {abs($got - $want) > 1e-6} {
                lappend found "$name: error at $dbm dBm is $got, not $want"
            }
        }
    }
    return $found
}

# Run the fit from the command line
proc run_log_fit {script path} {
    set status [catch {exec tclsh $script $path 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

# Load a copy of the fit with a deliberate test bug
proc planted {patch} {
    set copy [file join $::scratch [file rootname [file tail $patch]].tcl]
    exec patch -s -o $copy [file join $::scripts log_fit.tcl] [file join $::cases $patch]
    set interpreter [interp create]
    $interpreter eval [list source $copy]
    return $interpreter
}

test log_fit-known {the synthetic laws give back their slope, ends, span and signed errors} -body {
    misses {}
} -result {}

test log_fit-falling-power {the same sweeps with the power falling give the same answers} -body {
    misses {} 1
} -result {}

test log_fit-command {the command prints the ideal law's figures} -body {
    lassign [run_log_fit [file join $scripts log_fit.tcl] [file join $cases log_fit_ideal.dat]] status figures
    list $status [dict get $figures slope_mv_db] [dict get $figures dr_low_dbm] \
        [dict get $figures dr_high_dbm] [dict get $figures dr_db]
} -result {0 8 -58.8333 -3 55.8333}

test log_fit-command-falling-power {the command reads a sweep with the power falling} -body {
    set path [file join $scratch ideal_falling_power.dat]
    set channel [open $path w]
    foreach point [lreverse [log_fit::read_points [file join $cases log_fit_ideal.dat]]] {
        puts $channel [join $point " "]
    }
    close $channel
    lassign [run_log_fit [file join $scripts log_fit.tcl] $path] status figures
    list $status [dict get $figures slope_mv_db] [dict get $figures dr_low_dbm] \
        [dict get $figures dr_high_dbm] [dict get $figures dr_db]
} -result {0 8 -58.8333 -3 55.8333}

# Check every bad sweep fails, through the procedures and the command
foreach {name pattern} {
    log_fit_not_number.dat {'n/a' is not a number}
    log_fit_missing_column.dat {1 fields, not a level and an output}
    log_fit_repeated_level.dat {level -30.0 dBm is repeated}
    log_fit_out_of_order.dat {level -30.0 dBm follows -27.5 dBm, out of order}
    log_fit_falling.dat {output falls from 630.0 at 2.5 dBm to 620.0 at 5.0 dBm}
    log_fit_few_points.dat {2 points in the fit window}
    log_fit_short_range.dat {does not cover the fit window}
    log_fit_empty.dat {holds no points}
    log_fit_absent.dat {cannot read}
} {
    test log_fit-fails-[file rootname $name] "$name fails" -body {
        set status [catch {log_fit::fit [log_fit::read_points [file join $cases $name]]} message options]
        list $status [dict get $options -errorcode] [string match *$pattern* $message]
    } -result {1 LOG_FIT 1}

    test log_fit-command-fails-[file rootname $name] "$name exits non-zero with no figures" -body {
        lassign [run_log_fit [file join $scripts log_fit.tcl] [file join $cases $name]] status figures
        list $status [dict size $figures]
    } -result {1 0}
}

test log_fit-fails-flat {a flat window has no slope} -body {
    set points {}
    foreach dbm {-45 -40 -35 -30 -25 -20 -15 -10} {
        lappend points [list $dbm 100.0]
    }
    catch {log_fit::fit $points} message
    set message
} -result {log_fit: the fitted slope is 0.0, not positive}

# Check the known answers catch planted bugs
foreach patch {log_fit_double_slope.patch log_fit_half_error.patch log_fit_swapped_sign.patch log_fit_first_span.patch} {
    test log_fit-planted-[file rootname $patch] "the known answers catch $patch" -body {
        set interpreter [planted $patch]
        set found [misses $interpreter]
        interp delete $interpreter
        expr {[llength $found] > 0}
    } -result 1
}

# Write a sweep run folder as signoff leaves it
proc write_run {name part lines} {
    set folder [file join $::scratch runs $name]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel ".param part=0\n.param part=$part"
    close $channel
    set channel [open [file join $folder run.log] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

test sweep-labels {every level's label maps back to it exactly} -body {
    set found {}
    foreach dbm [sweep::levels] {
        set label [sweep::label $dbm]
        if {[sweep::level_of $label] != $dbm} {
            lappend found $label
        }
    }
    list [llength [sweep::levels]] [sweep::label -62.5] [sweep::label 0.0] [sweep::label 2.5] $found
} -result {29 m62p5 0 p2p5 {}}

test sweep-label-garbled {a label that names no level fails} -body {
    list [catch {sweep::level_of m62.5}] [catch {sweep::level_of p0}] [catch {sweep::level_of 5}]
} -result {1 1 1}

test sweep-read-run {a run gives back its levels and CPU time} -body {
    set folder [write_run good 1.0 {
        {vout_m55_v          =  1.2e-01 from=  4.1e-07 to=  4.2e-07}
        {vout_m55_mv = 120.5} {vout_m52p5_mv = 140.25} {vout_m50_mv = 160} {vout_m47p5_mv = 180}
        {Total analysis time (seconds) = 412.5}}]
    set run [sweep::read_run $folder]
    list [dict get $run part] [dict get $run outputs] [dict get $run wall_s]
} -result {1 {-55.0 120.5 -52.5 140.25 -50.0 160 -47.5 180} 412.5}

foreach {name lines pattern} {
    missing_level {{vout_m55_mv = 120.5} {vout_m52p5_mv = 140.25} {vout_m50_mv = 160}
        {Total analysis time (seconds) = 1}} {not {-55.0 -52.5 -50.0 -47.5}}
    printed_twice {{vout_m55_mv = 120.5} {vout_m55_mv = 120.5} {vout_m52p5_mv = 140.25}
        {vout_m50_mv = 160} {vout_m47p5_mv = 180} {Total analysis time (seconds) = 1}} {prints m55 twice}
    garbled_value {{vout_m55_mv = 120.5} {vout_m52p5_mv = nan} {vout_m50_mv = 160}
        {vout_m47p5_mv = 180} {Total analysis time (seconds) = 1}} {'nan' at m52p5 is not a number}
    empty_value {{vout_m55_mv = 120.5} {vout_m52p5_mv = } {vout_m50_mv = 160}
        {vout_m47p5_mv = 180} {Total analysis time (seconds) = 1}} {'' at m52p5 is not a number}
    no_time {{vout_m55_mv = 120.5} {vout_m52p5_mv = 140.25} {vout_m50_mv = 160}
        {vout_m47p5_mv = 180}} {gives no analysis time}
} {
    test sweep-read-run-$name "a run with $name fails" -body {
        set folder [write_run $name 1.0 $lines]
        set status [catch {sweep::read_run $folder} message options]
        list $status [dict get $options -errorcode] [string match *$pattern* $message]
    } -result {1 SWEEP 1}
}

# Lay out a corner's runs of a straight 8 mV/dB law
proc write_corner {name parts} {
    set corner [file join $::scratch $name]
    file mkdir [file join $corner spec sweep]
    foreach part $parts {
        set lines {}
        foreach dbm [sweep::part_levels $part] {
            lappend lines "vout_[sweep::label $dbm]_mv = [expr {8 * ($dbm + 70)}]"
        }
        lappend lines "Total analysis time (seconds) = 1"
        file rename [write_run $name$part $part.0 $lines] [file join $corner spec sweep part$part]
    }
    return $corner
}

test sweep-collect {a whole corner gives the fit its 29 points} -body {
    set result [sweep::collect [write_corner whole {0 1 2 3 4 5 6 7}]]
    set points [dict get $result points]
    set fit [log_fit::fit $points]
    list [llength $points] [lindex $points 0] [lindex $points end] [dict get $fit slope]
} -result {29 {-65.0 40.0} {5.0 600.0} 8.0}

test sweep-missing-part {a corner without one of its runs fails} -body {
    set status [catch {sweep::collect [write_corner partial {0 1 2 3 4 5 6}]} message]
    list $status [string match {*the run of part 7 is missing*} $message]
} -result {1 1}

file delete -force $scratch
cleanupTests
