# Model block measurement tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] scripts model.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pld_model_blocks_[pid]]
file mkdir $scratch

# Sample a waveform on uneven time points
#
# Steps run from 0.02 to 0.05 ns in a fixed pattern, as the simulator's
# accepted points do at 900 MHz.
proc uneven_times {stop} {
    set pattern {0.05 0.031 0.05 0.047 0.022 0.05 0.039 0.05 0.028 0.05 0.044}
    set times {0.0}
    set t 0.0
    set index 0
    while {$t < $stop} {
        set t [expr {$t + [lindex $pattern [expr {$index % [llength $pattern]}]] * 1e-9}]
        lappend times $t
        incr index
    }
    return $times
}

# Build a 900 MHz tone with a DC offset and a second harmonic
proc tone {times amplitude phase offset second} {
    set omega [expr {2.0 * acos(-1.0) * 900e6}]
    set values {}
    foreach t $times {
        lappend values [expr {$offset + $amplitude * sin($omega * $t + $phase)
            + $second * sin(2.0 * $omega * $t + 0.4)}]
    }
    return $values
}

# Write a block transient table in ngspice's wrdata layout
proc write_blocks {name stop {columns {}}} {
    if {$columns eq ""} {
        set columns {time a0 a1 a2 a3 a4 a5 a6 i0 i1 i2 i3 i4 i5 i6}
    }
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel " [join $columns {  }]"
    foreach t [uneven_times $stop] {
        set row [list [format %.8e $t]]
        foreach column [lrange $columns 1 end] {
            lappend row [format %.8e [expr {1e-3 * sin(2.0 * acos(-1.0) * 900e6 * $t)}]]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
    return $path
}

proc valid_parameters {} {
    set tables [dict create]
    for {set k 0} {$k <= 6} {incr k} {
        dict set tables $k {{0 1.3} {5 2.0} {50 40.0} {500 89.0}}
    }
    return [dict create corner tt input_gain_db -0.9 \
        stages {{10 690} {10.5 850} {10.4 860} {10.4 850} {10.1 845} {9.4 875}} \
        rect $tables filter_ohm 963 filter_tau_ns 16.4 noise_uv 104 offset_uv 250]
}

# Fundamental amplitude

test fundamental-sine {a 0.3 V tone reads 0.3 V over uneven points} -body {
    set times [uneven_times 30e-9]
    set amplitude [model::fundamental $times [tone $times 0.3 0.0 0.0 0.0] 900e6 25e-9 9]
    expr {abs($amplitude - 0.3) < 0.3e-3}
} -result 1

test fundamental-phase {the amplitude holds at any phase} -body {
    set times [uneven_times 30e-9]
    set found {}
    foreach phase {0.0 0.7 1.5707963 2.9 -2.2} {
        set amplitude [model::fundamental $times [tone $times 0.25 $phase 0.0 0.0] 900e6 25e-9 9]
        lappend found [expr {abs($amplitude - 0.25) < 0.25e-3}]
    }
    set found
} -result {1 1 1 1 1}

test fundamental-offset-harmonic {a DC offset and a second harmonic do not count} -body {
    set times [uneven_times 30e-9]
    set amplitude [model::fundamental $times [tone $times 0.1 0.7 0.9 0.08] 900e6 25e-9 4]
    expr {abs($amplitude - 0.1) < 0.2e-3}
} -result 1

test fundamental-two-tones {a tone twice as large reads twice as large} -body {
    set times [uneven_times 30e-9]
    set small [model::fundamental $times [tone $times 0.05 0.3 0.0 0.0] 900e6 20e-9 4]
    set large [model::fundamental $times [tone $times 0.10 0.3 0.0 0.0] 900e6 20e-9 4]
    format %.3f [expr {$large / $small}]
} -result 2.000

test fundamental-part-period {a window of part of a period fails} -body {
    set times [uneven_times 30e-9]
    model::fundamental $times [tone $times 0.3 0.0 0.0 0.0] 900e6 25e-9 2.5
} -returnCodes error -match glob -result {*whole number of periods*}

test fundamental-outside {a window past the data fails} -body {
    set times [uneven_times 10e-9]
    model::fundamental $times [tone $times 0.3 0.0 0.0 0.0] 900e6 12e-9 4
} -returnCodes error -match glob -result {*outside the data*}

test fundamental-coarse {too few points a period fail} -body {
    set times {}
    for {set step 0} {$step <= 40} {incr step} {
        lappend times [expr {$step * 0.5e-9}]
    }
    model::fundamental $times [tone $times 0.3 0.0 0.0 0.0] 900e6 20e-9 4
} -returnCodes error -match glob -result {*too few*}

# Window mean

test mean-tone-offset {a tone over whole periods averages to its offset} -body {
    set times [uneven_times 30e-9]
    set mean [model::window_mean $times [tone $times 0.3 0.9 -1.5e-6 0.1] 5e-9 [expr {5e-9 + 9 / 900e6}]]
    expr {abs($mean + 1.5e-6) < 1e-4 * 0.3}
} -result 1

test mean-ramp {a ramp averages to its middle, ends interpolated} -body {
    set times [uneven_times 20e-9]
    set values {}
    foreach t $times {
        lappend values [expr {2.0e6 * $t}]
    }
    format %.6f [model::window_mean $times $values 3.01e-9 11.37e-9]
} -result 0.014380

test mean-empty {an empty window fails} -body {
    model::window_mean {0 1 2} {0 1 2} 1.5 1.5
} -returnCodes error -match glob -result {*empty window*}

# Block data

test blocks-missing {a missing data file fails} -body {
    model::read_blocks [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*cannot read*}

test blocks-garbled {a garbled value fails} -body {
    model::read_blocks [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test blocks-column {a table without a rectifier current fails} -body {
    model::read_blocks [write_blocks no_current.dat 20e-9 {time a0 a1 a2 a3 a4 a5 a6 i0 i1 i2 i3 i4 i5}]
} -returnCodes error -match glob -result {*no column i6*}

test blocks-short {a transient that ends before its last level fails} -body {
    set table [model::read_blocks [write_blocks short.dat 30e-9]]
    model::measure_levels $table {{none 0 20e-9} {-80 20e-9 40e-9}}
} -returnCodes error -match glob -result {*before its last level*}

test blocks-levels {each level reads the amplitudes in mV and the currents in uA} -body {
    set table [model::read_blocks [write_blocks levels.dat 42e-9]]
    set measured [model::measure_levels $table {{none 0 20e-9} {-80 20e-9 40e-9}}]
    set level [lindex $measured 1]
    list [dict get $level dbm] [format %.3f [lindex [dict get $level amplitudes] 3]] \
        [expr {abs([lindex [dict get $level currents] 5]) < 0.01}]
} -result {-80 1.000 1}

# Level schedule and source

test schedule-grid {the levels run from no signal through -80 to +10 dBm in 3 dB steps} -body {
    set levels [model::schedule]
    list [llength $levels] [lindex $levels 0 0] [lindex $levels 1 0] [lindex $levels end 0] \
        [format %.1f [expr {[lindex $levels 5 2] * 1e9 - [lindex $levels 5 1] * 1e9}]]
} -result {32 none -80.0 10.0 10.0}

test source-peak {0 dBm into a matched 50 ohm load needs 0.632 V of open-circuit peak} -body {
    list [format %.6f [model::source_peak 0]] [format %.4e [model::source_peak -80]] [model::source_peak none]
} -result {0.632456 6.3246e-05 0.0}

# Simulator logs

proc write_log {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test log-values {echoed values are read by name} -body {
    set path [write_log good.log "Circuit: x\nmodel: filter_ohm 963.362\nmodel: filter_tau_ns 1.63936e+01"]
    set values [model::log_values $path {filter_ohm filter_tau_ns}]
    list [dict get $values filter_ohm] [dict get $values filter_tau_ns]
} -result {963.362 1.63936e+01}

test log-missing-value {a log without a wanted value fails} -body {
    model::log_values [write_log partial.log "model: filter_ohm 963.362"] {filter_ohm filter_tau_ns}
} -returnCodes error -match glob -result {*no value of filter_tau_ns*}

test log-error-line {a log with an ngspice error fails even with its values} -body {
    set path [write_log error.log "Error: measure  corner  : out of interval\nmodel: filter_ohm 963.362"]
    model::log_values $path filter_ohm
} -returnCodes error -match glob -result {*ngspice: Error*}

test log-not-number {a value that is not a number fails} -body {
    model::log_values [write_log nan.log "model: noise_uv nan"] noise_uv
} -returnCodes error -match glob -result {*not a number*}

test log-absent {a missing log fails} -body {
    model::log_values [file join $scratch absent.log] noise_uv
} -returnCodes error -match glob -result {*no log*}

# Rectifier tables

test rect-rows-drive {rect0 reads a0 and rect3 reads a2, the input of stage 3} -body {
    set measured [list \
        [dict create dbm none amplitudes {0 0 0 0 0 0 0} currents {1 1 1 1 1 1 1}] \
        [dict create dbm -50 amplitudes {1 3 9 27 81 243 600} currents {1.1 1.2 1.3 1.4 5 40 80}] \
        [dict create dbm -47 amplitudes {1.4 4.2 13 40 115 340 700} currents {1.2 1.3 1.5 2 9 55 85}]]
    list [model::rect_rows $measured 0] [model::rect_rows $measured 3]
} -result {{{0.0 1} {1 1.1} {1.4 1.2}} {{0.0 1} {9 1.4} {13 2}}}

test rect-rows-limited {a drive that holds still is dropped} -body {
    set measured [list \
        [dict create dbm none amplitudes {0 0 0} currents {1 1 1}] \
        [dict create dbm -10 amplitudes {100 820 800} currents {10 80 80}] \
        [dict create dbm -7 amplitudes {140 850 801} currents {20 85 84}] \
        [dict create dbm -4 amplitudes {200 849 802} currents {30 86 85}] \
        [dict create dbm -1 amplitudes {280 860 803} currents {40 87 86}]]
    model::rect_rows $measured 2
} -result {{0.0 1} {820 80} {850 84} {860 86}}

# Tanh law report

test tanh-worst-either-order {the largest departure wins whichever level comes first} -body {
    set gains {20 20 20 20 20 20}
    set limits {1000 1000 1000 1000 1000 1000}
    set near [dict create dbm -60 amplitudes {1 10 100 990 1000 1000 1000} currents {}]
    set far [dict create dbm -40 amplitudes {1 5 50 500 1000 1000 1000} currents {}]
    set first [lindex [model::tanh_departure [list $near $far] $gains $limits] 0]
    set second [lindex [model::tanh_departure [list $far $near] $gains $limits] 0]
    list [lindex $first 2] [format %.2f [lindex $first 1]] [lindex $second 2] [format %.2f [lindex $second 1]]
} -result {-40 6.02 -40 6.02}

# Parameter file

test parameters-round-trip {a written set reads back} -body {
    set path [model::write_parameters [file join $scratch good.txt] [valid_parameters]]
    set read [model::read_parameters $path]
    list [dict get $read corner] [dict get $read input_gain_db] [lindex [dict get $read stages] 5] \
        [dict get $read rect 4] [dict get $read offset_uv]
} -result {tt -0.9 {9.4 875} {{0 1.3} {5 2} {50 40} {500 89}} 250}

test parameters-not-rising {a table that does not rise is refused} -body {
    set parameters [valid_parameters]
    dict set parameters rect 3 {{0 1.3} {50 40.0} {5 2.0} {500 89.0}}
    model::write_parameters [file join $scratch falling.txt] $parameters
} -returnCodes error -match glob -result {*rect3 does not rise*}

test parameters-repeated-drive {a repeated drive is refused} -body {
    set parameters [valid_parameters]
    dict set parameters rect 6 {{0 1.3} {50 40.0} {50 41.0} {500 89.0}}
    model::write_parameters [file join $scratch repeated.txt] $parameters
} -returnCodes error -match glob -result {*rect6 does not rise*}

test parameters-no-zero-row {a table without its 0 mV row is refused} -body {
    set parameters [valid_parameters]
    dict set parameters rect 0 {{1 1.3} {5 2.0} {50 40.0} {500 89.0}}
    model::write_parameters [file join $scratch no_zero.txt] $parameters
} -returnCodes error -match glob -result {*rect0 starts at 1 mV*}

test parameters-short-table {a table of two rows is refused} -body {
    set parameters [valid_parameters]
    dict set parameters rect 2 {{0 1.3} {500 89.0}}
    model::write_parameters [file join $scratch two_rows.txt] $parameters
} -returnCodes error -match glob -result {*rect2 has 2 rows*}

test parameters-nothing-written {a refused set leaves no file} -body {
    set parameters [valid_parameters]
    dict set parameters rect 2 {{0 1.3} {500 89.0}}
    set path [file join $scratch refused.txt]
    catch {model::write_parameters $path $parameters}
    file exists $path
} -result 0

test parameters-duplicate {a scalar given twice fails to read} -body {
    set path [model::write_parameters [file join $scratch twice.txt] [valid_parameters]]
    set channel [open $path a]
    puts $channel "noise_uv 90"
    close $channel
    model::read_parameters $path
} -returnCodes error -match glob -result {*noise_uv appears twice*}

test parameters-garbled-row {a row that does not parse fails to read} -body {
    set path [model::write_parameters [file join $scratch garbled.txt] [valid_parameters]]
    set channel [open $path a]
    puts $channel "rect 2 40 fast"
    close $channel
    model::read_parameters $path
} -returnCodes error -match glob -result {*not a rect row*}

test parameters-missing-key {a file without filter_ohm fails to read} -body {
    set path [file join $scratch missing.txt]
    model::write_parameters $path [valid_parameters]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel [regsub -line {^filter_ohm .*$} $text ""]
    close $channel
    model::read_parameters $path
} -returnCodes error -match glob -result {*no filter_ohm*}

# Agreement

test agreement-known {errors are divided by the transistors' own 1 dB step} -body {
    set model {{-45 170} {-30 300} {-10 455}}
    set transistors {{-10 451} {-45 171} {-30 292}}
    set result [model::agreement $model $transistors]
    list [format %.3f [dict get $result slope]] [format %.3f [dict get $result levels -45 error_db]] \
        [format %.3f [dict get $result levels -30 error_db]] [format %.3f [dict get $result levels -10 error_db]]
} -result {8.000 0.125 1.000 0.500}

test agreement-sign {a model below the transistors gives the same error as one above} -body {
    set above [model::agreement {{-45 171} {-30 300} {-10 451}} {{-45 171} {-30 292} {-10 451}}]
    set below [model::agreement {{-45 171} {-30 284} {-10 451}} {{-45 171} {-30 292} {-10 451}}]
    list [format %.3f [dict get $above levels -30 error_db]] [format %.3f [dict get $below levels -30 error_db]]
} -result {1.000 1.000}

test agreement-missing-level {a model sweep without -30 dBm fails} -body {
    model::agreement {{-45 171} {-10 451}} {{-45 171} {-30 292} {-10 451}}
} -returnCodes error -match glob -result {*no level at -30 dBm*}

test agreement-falling {a transistor output that falls fails} -body {
    model::agreement {{-45 171} {-30 300} {-10 451}} {{-45 451} {-30 292} {-10 171}}
} -returnCodes error -match glob -result {*falls*}

# Model sweep

# Run the sweep on stand-in sources in a folder of their own
proc stub_sweep {name bench} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder rtl]
    file copy -force [file join $::cases $bench] [file join $folder rtl pld_model_sweep_tb.sv]
    file copy -force [file join $::cases model_sweep_stub.sv] [file join $folder rtl pld_model.sv]
    set params [file join $folder params.txt]
    model::write_parameters $params [valid_parameters]
    set here [pwd]
    cd $folder
    set status [catch {model::sweep [file join $folder run] $params} result]
    cd $here
    return -code [expr {$status ? "error" : "ok"}] $result
}

test sweep-good {a whole sweep returns 81 levels from -70 dBm} -body {
    set points [stub_sweep good model_sweep_good_tb.sv]
    list [llength $points] [lindex $points 0] [lindex $points 40] [lindex $points end]
} -result {81 {-70 20.0} {-30 340.0} {10 660.0}}

test sweep-missing-line {a sweep that skips a level fails} -body {
    stub_sweep missing model_sweep_missing_tb.sv
} -returnCodes error -match glob -result {*level -29 dBm where -30 dBm was due*}

test sweep-garbled {a value that is not a number fails} -body {
    stub_sweep garbled model_sweep_garbled_tb.sv
} -returnCodes error -match glob -result {*not a level and an output*}

test sweep-fatal {a model that stops with an error fails} -body {
    stub_sweep fatal model_sweep_fatal_tb.sv
} -returnCodes error -match glob -result {*vvp failed*}

test sweep-compile {a source that does not compile fails} -body {
    stub_sweep syntax model_sweep_syntax_tb.sv
} -returnCodes error -match glob -result {*iverilog failed*}

file delete -force $scratch
cleanupTests
