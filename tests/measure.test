# Measurement tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
source [file join $scripts measure.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pld_measure_[pid]]
file mkdir $scratch

# Write a table in ngspice's wrdata layout
proc write_table {name columns rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel " [join $columns {  }]"
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.8e $value]
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
    return $path
}

# Run a figure script and collect its figures
proc run_script {script path} {
    set status [catch {exec tclsh [file join $::scripts $script] $path 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

# Build a zero-crossing record of a chain with a known offset
#
# The chain has 60 dB of gain, limits at 0.5 V and lags its input by 1.5 ns.
proc offset_record {offset} {
    set pi 3.141592653589793
    set rows {}
    for {set step 0} {$step <= 4000} {incr step} {
        set t [expr {$step * 0.1e-9}]
        set vin [expr {0.7e-3 * sin(2 * $pi * 4e6 * $t)}]
        set late [expr {0.7e-3 * sin(2 * $pi * 4e6 * ($t - 1.5e-9))}]
        set vout [expr {0.5 * tanh(1000.0 * ($late + $offset) / 0.5)}]
        lappend rows [list $t $vin $vout]
    }
    return $rows
}

test residual-positive {a known +0.2 mV offset reads back} -body {
    set rows [offset_record 0.2e-3]
    set times {}; set vin {}; set vout {}
    foreach row $rows {
        lassign $row t a b
        lappend times $t; lappend vin $a; lappend vout $b
    }
    set residual [measure::residual_offset $times $vin $vout 10e-9]
    expr {abs($residual - 0.2e-3) < 5e-6}
} -result 1

test residual-negative {a known -0.2 mV offset keeps its sign} -body {
    set rows [offset_record -0.2e-3]
    set times {}; set vin {}; set vout {}
    foreach row $rows {
        lassign $row t a b
        lappend times $t; lappend vin $a; lappend vout $b
    }
    set residual [measure::residual_offset $times $vin $vout 10e-9]
    expr {abs($residual + 0.2e-3) < 5e-6}
} -result 1

test residual-no-crossing {a record without crossings fails} -body {
    measure::residual_offset {0 1e-9 2e-9} {0 0 0} {0.1 0.2 0.3} 0
} -returnCodes error -match glob -result {*no rise crossing*}

test sweep-offset-signed {a sweep crossing at +1.5 mV gives an offset of -1.5 mV} -body {
    set vin {}; set vout {}
    for {set step -100} {$step <= 100} {incr step} {
        set v [expr {$step * 0.05e-3}]
        lappend vin $v
        lappend vout [expr {0.5 * tanh(2000.0 * ($v - 1.5e-3))}]
    }
    format %.4f [expr {[measure::sweep_offset $vin $vout] * 1e3}]
} -result -1.5000

test sweep-offset-positive {a sweep crossing at -0.8 mV gives +0.8 mV} -body {
    set vin {}; set vout {}
    for {set step -100} {$step <= 100} {incr step} {
        set v [expr {$step * 0.05e-3}]
        lappend vin $v
        lappend vout [expr {0.5 * tanh(2000.0 * ($v + 0.8e-3))}]
    }
    format %.4f [expr {[measure::sweep_offset $vin $vout] * 1e3}]
} -result 0.8000

test sweep-offset-none {a sweep that never crosses fails} -body {
    measure::sweep_offset {-1e-3 0 1e-3} {0.4 0.45 0.5}
} -returnCodes error -match glob -result {*crosses zero 0 times*}

# Build the response of n equal first-order poles
proc pole_response {gain_db corner poles} {
    set rows {}
    for {set step 0} {$step <= 200} {incr step} {
        set f [expr {1e6 * pow(10, $step * 0.025)}]
        set db [expr {$gain_db - 10.0 * $poles * log10(1 + pow($f / $corner, 2))}]
        lappend rows [list $f $db]
    }
    return $rows
}

test bandwidth-six-poles {six 3.43 GHz poles give 1.2 GHz} -body {
    set path [write_table chain_ac_good.dat {frequency chain_db} [pole_response 60.0 3.43e9 6]]
    lassign [run_script chain_ac_figures.tcl $path] status figures output
    list $status [format %.2f [dict get $figures gain_db]] [expr {abs([dict get $figures bw_ghz] - 1.2) < 0.006}]
} -result {0 60.00 1}

test bandwidth-never-falls {a response that stays flat fails} -body {
    set path [write_table chain_ac_flat.dat {frequency chain_db} [pole_response 60.0 1e12 1]]
    lindex [run_script chain_ac_figures.tcl $path] 0
} -result 1

test offset-script-signed {the offset script keeps a negative offset negative} -body {
    set rows {}
    for {set step -100} {$step <= 100} {incr step} {
        set v [expr {$step * 0.1e-3}]
        set out [expr {0.4 * tanh(3000.0 * ($v - 2.5e-3))}]
        lappend rows [list $v [expr {0.9 + 0.5 * $out}] [expr {0.9 - 0.5 * $out}]]
    }
    set path [write_table offset_negative.dat {v-sweep v(o6p) v(o6n)} $rows]
    lassign [run_script offset_figures.tcl $path] status figures output
    list $status [format %.3f [dict get $figures untrimmed_mv]]
} -result {0 -2.500}

test log-step-exact {equal steps give zero error and the slope} -body {
    set fit [measure::log_step {-40 -27.5 -15} {100 200 300}]
    list [format %.3f [dict get $fit slope]] [format %.3f [dict get $fit step_error_abs]]
} -result {8.000 0.000}

test log-step-low-middle {a middle level 8 mV low is a 1 dB error of either sign} -body {
    set low [measure::log_step {-40 -27.5 -15} {100 192 300}]
    set high [measure::log_step {-40 -27.5 -15} {100 208 300}]
    list [format %.3f [dict get $low step_error]] [format %.3f [dict get $low step_error_abs]] \
        [format %.3f [dict get $high step_error]] [format %.3f [dict get $high step_error_abs]]
} -result {-1.000 1.000 1.000 1.000}

test log-step-falling {an output that falls with power fails} -body {
    measure::log_step {-40 -27.5 -15} {300 200 100}
} -returnCodes error -match glob -result {*does not rise*}

test log-step-order {levels out of order fail} -body {
    measure::log_step {-15 -27.5 -40} {300 200 100}
} -returnCodes error -match glob -result {*do not rise*}

test plateau-level-at-end {a sample on the ramp does not name the plateau} -body {
    set found [measure::plateaus {0 1 2 3 4 5 6} {-200 -200 -200 -27.503 -27.5 -27.5 -27.5} 1.5]
    list [llength $found] [lindex $found 1 0] [lindex $found 1 1] [lindex $found 1 2]
} -result {2 -27.5 3 6}

test plateau-level-leaving {a sample on the ramp out does not name the plateau} -body {
    set found [measure::plateaus {0 1 2 3 4 5 6} {-40 -40 -40 -40 -39.992 -27.5 -27.5} 1.5]
    lindex $found 0 0
} -result -40.0

test mean-over-window {a ramp averages to its midpoint} -body {
    format %.4f [measure::mean_over {0 1 2 3 4} {0 1 2 3 4} 1.0 3.0]
} -result 2.0000

test read-missing {a missing file fails} -body {
    measure::read_table [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*cannot read*}

test read-garbled {a garbled number fails} -body {
    measure::read_table [file join $here cases garbled.dat]
} -returnCodes error -match glob -result {*is not a number*}

test read-short-row {a short row fails} -body {
    measure::read_table [file join $here cases short_row.dat]
} -returnCodes error -match glob -result {*2 fields under 3 names*}

test read-no-header {a table without its header fails} -body {
    measure::read_table [file join $here cases no_header.dat]
} -returnCodes error -match glob -result {*not time*}

# Build a whole-detector record with known answers
proc detect_record {middle_mv current} {
    set rows {}
    for {set step 0} {$step <= 800} {incr step} {
        set t [expr {$step * 1e-9}]
        set reset [expr {$t > 10e-9 ? 1.2 : 0.0}]
        set done [expr {$t > 50e-9 ? 1.2 : 0.0}]
        if {$t < 100e-9} {
            set level -200.0; set out 0.05
        } elseif {$t < 300e-9} {
            set level -40.0; set out 0.100
        } elseif {$t < 500e-9} {
            set level -27.5; set out [expr {$middle_mv * 1e-3}]
        } else {
            set level -15.0; set out 0.300
        }
        # Add RF ripple that the average must remove
        set out [expr {$out + 0.002 * sin(2 * 3.141592653589793 * 0.9e9 * $t + 0.3)}]
        lappend rows [list $t 1.2 $current $reset $done 1.2 0 0 0 0 0 0 $level $out]
    }
    return $rows
}

set detect_columns {time v(vdd) i(vdd) v(rst_n) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(level_dbm) v(vout)}

test detect-figures {known levels, slope and supply current read back} -body {
    set path [write_table detect_good.dat $detect_columns [detect_record 200 -12e-3]]
    lassign [run_script detect_figures.tcl $path] status figures output
    list $status [dict get $figures code] [format %.1f [dict get $figures out_m40_mv]] [format %.1f [dict get $figures out_m27p5_mv]] \
        [format %.3f [dict get $figures slope_mv_db]] [format %.3f [dict get $figures step_error_abs_db]] \
        [format %.3f [dict get $figures idd_ma]]
} -result {0 1 100.0 200.0 8.000 0.000 12.000}

test detect-step-error {a low middle level reads as a positive 1 dB error} -body {
    set path [write_table detect_low.dat $detect_columns [detect_record 192 -12e-3]]
    lassign [run_script detect_figures.tcl $path] status figures output
    list $status [format %.3f [dict get $figures step_error_db]] [format %.3f [dict get $figures step_error_abs_db]]
} -result {0 -1.000 1.000}

test detect-missing {a missing record fails the script} -body {
    lindex [run_script detect_figures.tcl [file join $scratch absent.dat]] 0
} -result 1

test detect-garbled {a garbled record fails the script} -body {
    lindex [run_script detect_figures.tcl [file join $here cases garbled.dat]] 0
} -result 1

# Build a calibration record with known answers
proc cal_record {offset code} {
    set pi 3.141592653589793
    set rows {}
    for {set step 0} {$step <= 16000} {incr step} {
        set t [expr {$step * 0.1e-9}]
        set reset [expr {$t > 100e-9 ? 1.2 : 0.0}]
        set done [expr {$t > 750e-9 ? 1.2 : 0.0}]
        set bits {}
        for {set bit 0} {$bit < 7} {incr bit} {
            lappend bits [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
        }
        set tone [expr {$t >= 800e-9 ? 1e-3 : 0.0}]
        set phase [expr {max(0.0, $t - 800e-9)}]
        set vin [expr {0.7e-3 * sin(2 * $pi * 4e6 * $phase)}]
        set late [expr {0.7e-3 * sin(2 * $pi * 4e6 * max(0.0, $phase - 1.5e-9))}]
        set vout [expr {0.5 * tanh(1000.0 * ($late + $offset) / 0.5)}]
        set inp [expr {0.95 + 0.5 * $vin}]
        set inn [expr {0.95 - 0.5 * $vin}]
        set o6p [expr {0.95 + 0.5 * $vout}]
        set o6n [expr {0.95 - 0.5 * $vout}]
        lappend rows [list $t 1.2 $reset $done {*}$bits $tone $inp $inn $o6p $o6n]
    }
    return $rows
}

set cal_columns {time v(vdd) v(rst_n) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(tone_amp) v(xcore.inp) v(xcore.inn) v(xcore.o6p) v(xcore.o6n)}

test cal-figures {calibration time, code and a negative residual read back} -body {
    set path [write_table cal_good.dat $cal_columns [cal_record -0.2e-3 69]]
    lassign [run_script cal_figures.tcl $path] status figures output
    list $status [format %.3f [dict get $figures done_us]] [dict get $figures code] \
        [format %.3f [dict get $figures residual_offset_mv]] [format %.3f [dict get $figures residual_offset_abs_mv]]
} -result {0 0.650 69 -0.200 0.200}

test cal-missing-column {a record without the stage 6 output fails} -body {
    set rows {}
    foreach row [cal_record 0.1e-3 64] {
        lappend rows [lrange $row 0 end-2]
    }
    set path [write_table cal_short.dat [lrange $cal_columns 0 end-2] $rows]
    lindex [run_script cal_figures.tcl $path] 0
} -result 1

test measure-ngspice-faults {failed runs are found in an ngspice log, and a clean log gives none} -body {
    set log "Circuit: test\nError: unknown subckt: xfoo\ndoAnalyses: TRAN:  Timestep too small; time = 1e-09\ntran simulation(s) aborted\nERRORS are not this"
    list [llength [measure::ngspice_faults $log]] [measure::ngspice_faults "Circuit: test\nNo. of Data Rows : 40"]
} -result {3 {}}

cleanupTests
file delete -force $scratch
