# Model sweep tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pld_model_[pid]]
file delete -force $scratch
file mkdir $scratch

# Compile the sweep once
# A failed compile leaves no model.vvp, so every sweep test below fails.
set sweep [file join $scratch model.vvp]
puts "model: compiling the sweep into $scratch"
if {[catch {exec iverilog -g2012 -o $sweep [file join $project rtl pld_model_sweep_tb.sv] \
        [file join $project rtl pld_model.sv] 2>@1} message]} {
    puts "model: compile failed: $message"
}

# Run the sweep on a parameter file and read its levels
proc run_sweep {name params} {
    set out [file join $::scratch $name.dat]
    file delete $out
    puts "model: sweeping $name"
    set status [catch {exec vvp -n $::sweep +params=$params +out=$out 2>@1} output]
    set levels [dict create]
    set lines {}
    if {[file exists $out]} {
        set channel [open $out r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        foreach line $lines {
            if {[regexp {^(-?\d+) (\S+)$} $line -> dbm vout]} {
                dict set levels $dbm $vout
            }
        }
    }
    return [dict create status $status output $output levels $levels lines $lines]
}

# Copy a case with one line replaced
proc variant {name pattern replacement} {
    set channel [open [file join $::cases model_params_ideal.txt] r]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement text]} {
        error "variant $name: '$pattern' not found"
    }
    set path [file join $::scratch $name.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# List the levels that depart from their known answers
# The first level starts the filter from 0 V, so 10 time constants leave
# 4.5e-5 of it. A relative tolerance of 2e-4 holds that and the 6 digits.
proc misses {result expected} {
    set found {}
    if {[dict get $result status] != 0} {
        return [list "vvp failed: [dict get $result output]"]
    }
    foreach {dbm want} $expected {
        if {![dict exists $result levels $dbm]} {
            lappend found "no level at $dbm dBm"
            continue
        }
        set got [dict get $result levels $dbm]
        if {![string is double -strict $got] || abs($got - $want) > 2e-4 * abs($want)} {
            lappend found "$dbm dBm gave $got mV, not $want"
        }
    }
    return $found
}

# Ideal set, vout = 7 a0 below 10 mV, rect0 and the held rect1 above
test model-ideal-levels {the linear chain gives its paper answers} -body {
    misses [run_sweep ideal [file join $cases model_params_ideal.txt]] {
        -70 0.07 -50 0.7 -30 7.0 -10 70.0 10 690.0
    }
} -result {}

test model-limited-levels {each stage sits at its own limit and rect K reads stage K's input} -body {
    misses [run_sweep limited [file join $cases model_params_limited.txt]] {
        -70 150.2 -30 170.0 -10 350.0 10 2150.0
    }
} -result {}

test model-sweep-format {the sweep writes 81 rising integer levels with 6 significant digits} -body {
    set result [run_sweep format [file join $cases model_params_ideal.txt]]
    set lines [dict get $result lines]
    set found {}
    if {[llength $lines] != 81} {
        lappend found "[llength $lines] lines"
    }
    set expected -70
    foreach line $lines {
        if {![regexp {^(-?\d+) (\d+(?:\.\d+)?(?:e[-+]\d+)?)$} $line -> dbm vout]} {
            lappend found "line '$line'"
        } elseif {$dbm != $expected} {
            lappend found "level $dbm where $expected was due"
        }
        incr expected
    }
    list [dict get $result status] [regexp {model sweep: 81 levels written to } [dict get $result output]] $found
} -result {0 1 {}}

# Noise and offset added as power at the chain input
# With 100 uV of noise, a0 at -70 dBm is sqrt(0.01^2 + 2 0.1^2) mV and vout is 7 a0.
test model-noise-power {noise of 100 uV adds 2 n^2 to the signal power} -body {
    misses [run_sweep noise [variant noise {^noise_uv 0$} {noise_uv 100}]] {
        -70 0.9924213 -10 70.00800
    }
} -result {}

test model-offset-power {a residual offset of either sign adds 2 v^2 to the signal power} -body {
    concat [misses [run_sweep offset_plus [variant offset_plus {^offset_uv 0$} {offset_uv 100}]] {-70 0.9924213}] \
        [misses [run_sweep offset_minus [variant offset_minus {^offset_uv 0$} {offset_uv -100}]] {-70 0.9924213}]
} -result {}

test model-noise-and-offset {noise and offset add to each other as power} -body {
    set path [variant both {^noise_uv 0$} {noise_uv 100}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -line {^offset_uv 0$} $text {offset_uv 100} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    misses [run_sweep both $path] {-70 1.401749}
} -result {}

# Garbled parameter files, each with the error line that it must print
set garbled {
    model_params_missing_key.txt   {filter_ohm is missing}
    model_params_not_number.txt    {line 6: stage takes K GAIN_DB LIMIT_MV}
    model_params_out_of_order.txt  {line 27: rect 4 drive 2000 mV does not rise above 2500 mV}
    model_params_empty.txt         {model_params_empty.txt is empty}
    model_params_duplicate.txt     {line 37: noise_uv given twice}
    model_params_short_table.txt   {rect 5 has 2 rows, fewer than 3}
    model_params_no_zero_row.txt   {rect 2 has no row at 0 mV}
}

foreach {name message} $garbled {
    test model-garbled-[file rootname $name] "$name stops the sweep with its error line" -body {
        set result [run_sweep [file rootname $name] [file join $cases $name]]
        set error_lines [lsearch -all -inline -regexp [split [dict get $result output] \n] {^pld_model: error: }]
        list [expr {[dict get $result status] != 0}] [llength $error_lines] \
            [string match "*$message" [lindex $error_lines 0]] [llength [dict get $result lines]]
    } -result {1 1 1 0}
}

test model-missing-file {a parameter file that does not exist stops the sweep} -body {
    set result [run_sweep missing [file join $scratch no_such_params.txt]]
    list [expr {[dict get $result status] != 0}] [regexp {pld_model: error: cannot open} [dict get $result output]]
} -result {1 1}

test model-no-params {a sweep without +params stops with its own error} -body {
    set status [catch {exec vvp -n $sweep +out=[file join $scratch none.dat] 2>@1} output]
    list [expr {$status != 0}] [regexp {model sweep: error: no \+params} $output]
} -result {1 1}

test model-rf-without-params {RF with no parameter file stops the model, and vout reads NaN before} -body {
    set compiled [file join $scratch no_params.vvp]
    exec iverilog -g2012 -o $compiled [file join $cases model_rf_without_params_tb.sv] [file join $project rtl pld_model.sv]
    set status [catch {exec vvp -n $compiled 2>@1} output]
    list [expr {$status != 0}] [regexp -nocase {vout without parameters: nan} $output] \
        [regexp {pld_model: error: rf_dbm -30 with no \+params file} $output] [regexp {kept running} $output]
} -result {1 1 1 0}

file delete -force $scratch
cleanupTests
