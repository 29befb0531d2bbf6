# Model parameters and sweep

source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frequency 900e6
    variable stages 6

    # Level grid of the block transient, after one level with no signal
    # The rectifier output mirrors settle with a time constant of 2 to 3 ns after a 3 dB
    # step, so a 10 ns hold read over its last two periods is settled. Longer holds cost
    # more than the 4 CPU-minutes that the block simulations of one corner may take.
    variable first_dbm -80.0
    variable last_dbm 10.0
    variable step_db 3.0
    variable hold 10e-9
    variable ramp 1e-9
    variable window_periods 2
    variable max_step 0.05n

    # Hold every rectifier output at 0.35 V, the middle of the 0 to 0.7 V output range.
    # The output mirror gives 1.1 percent less at 0.45 V than at 0.3 V, and the tables
    # carry no output conductance, so the hold sits where the error is split evenly.
    variable vout_held 0.35

    # Carry the largest residual offset that calibration may leave (0.25 mV), so that the
    # model's range holds for every part that meets the residual offset row.
    variable offset_uv 250.0

    # Sweep grid of rtl/pld_model_sweep_tb.sv
    variable sweep_first -70
    variable sweep_last 10
}

proc model::say {message} {
    puts stderr "model: $message"
}

proc model::fail {message} {
    return -code error -errorcode {MODEL} "model: $message"
}

# Waveform measurements

# Find the first index whose time is above t
proc model::index_after {times t} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# List the points of a window, with both ends interpolated
proc model::window {times values from to} {
    if {[llength $times] != [llength $values]} {
        fail "[llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 2} {
        fail "a waveform of [llength $times] points"
    }
    if {!($to > $from)} {
        fail "empty window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        fail "window $from to $to s lies outside the data, [lindex $times 0] to [lindex $times end] s"
    }
    set points [list [list $from [measure::value_at $times $values $from]]]
    set index [index_after $times $from]
    while {$index < [llength $times] && [lindex $times $index] < $to} {
        lappend points [list [lindex $times $index] [lindex $values $index]]
        incr index
    }
    lappend points [list $to [measure::value_at $times $values $to]]
    return $points
}

# Average a waveform over a window by the trapezoid rule
proc model::window_mean {times values from to} {
    set points [window $times $values $from $to]
    set area 0.0
    lassign [lindex $points 0] t0 v0
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    return [expr {$area / ($to - $from)}]
}

# Take the peak amplitude of one frequency over whole periods ending at a time
#
# The products with the cosine and sine are integrated by the trapezoid rule
# on the simulator's own points, which reads a 900 MHz sine within 0.1 percent
# at steps of up to 0.05 ns.
proc model::fundamental {times values frequency to periods} {
    if {$periods < 1 || $periods != int($periods)} {
        fail "the window must hold a whole number of periods, not $periods"
    }
    set from [expr {$to - $periods / double($frequency)}]
    set points [window $times $values $from $to]
    if {[llength $points] < 8 * $periods} {
        fail "[llength $points] points over $periods periods are too few to resolve $frequency Hz"
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set in_phase 0.0
    set quadrature 0.0
    lassign [lindex $points 0] t0 v0
    set c0 [expr {$v0 * cos($omega * $t0)}]
    set s0 [expr {$v0 * sin($omega * $t0)}]
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        set c1 [expr {$v1 * cos($omega * $t1)}]
        set s1 [expr {$v1 * sin($omega * $t1)}]
        set in_phase [expr {$in_phase + 0.5 * ($c0 + $c1) * ($t1 - $t0)}]
        set quadrature [expr {$quadrature + 0.5 * ($s0 + $s1) * ($t1 - $t0)}]
        set t0 $t1
        set c0 $c1
        set s0 $s1
    }
    set scale [expr {2.0 / ($to - $from)}]
    return [expr {$scale * hypot($in_phase, $quadrature)}]
}

# Read the block transient and check its columns
proc model::read_blocks {path} {
    variable stages
    set table [measure::read_table $path]
    for {set k 0} {$k <= $stages} {incr k} {
        foreach name [list a$k i$k] {
            if {![dict exists $table $name]} {
                fail "$path has no column $name"
            }
        }
    }
    return $table
}

# Netlist levels

# Include the levels that the netlist lacks
#
# A listed pld_chain arrives extracted in the netlist, and a second
# definition from cells/ would then be simulated in its place.
proc model::includes {header netlist levels} {
    variable root
    set lines [list ".include \"$header\"" ".include \"$netlist\""]
    set have [measure::subcircuits $netlist]
    foreach level $levels {
        if {$level ni $have} {
            lappend lines ".include \"[file join $root cells $level.spice]\""
        }
    }
    return $lines
}

# Decks

# List the levels of the block transient as {dbm start end}, the first with no signal
proc model::schedule {} {
    variable first_dbm
    variable last_dbm
    variable step_db
    variable hold
    set levels [list [list none 0.0 $hold]]
    set count [expr {int(round(($last_dbm - $first_dbm) / $step_db)) + 1}]
    for {set index 0} {$index < $count} {incr index} {
        set dbm [expr {$first_dbm + $index * $step_db}]
        lappend levels [list $dbm [expr {($index + 1) * $hold}] [expr {($index + 2) * $hold}]]
    }
    return $levels
}

# Give the open-circuit peak voltage of a 50 ohm source
proc model::source_peak {dbm} {
    if {$dbm eq "none"} {
        return 0.0
    }
    return [expr {2.0 * sqrt(100.0 * pow(10.0, ($dbm - 30.0) / 10.0))}]
}

# Write a 900 MHz source whose peak steps from level to level
proc model::stepped_source {levels ramp} {
    variable frequency
    set points {}
    set previous 0.0
    foreach level $levels {
        lassign $level dbm start end
        set peak [source_peak $dbm]
        if {$start == 0.0} {
            lappend points 0 [format %.6g $peak]
        } else {
            lappend points [format %.6g $start] [format %.6g $previous] \
                [format %.6g [expr {$start + $ramp}]] [format %.6g $peak]
        }
        set previous $peak
    }
    lappend points [format %.6g $end] [format %.6g $previous]
    set lines [list "vamplitude amplitude 0 pwl("]
    for {set index 0} {$index < [llength $points]} {incr index 8} {
        lappend lines "+ [join [lrange $points $index [expr {$index + 7}]]]"
    }
    lappend lines "+ )" \
        "brf rf_source 0 v = v(amplitude) * sin(2 * pi * $frequency * time)" \
        "rport rf_source rfin 50"
    return $lines
}

# Write the blocks around the chain, each loaded as in pld_core
proc model::block_top {source} {
    variable vout_held
    set lines [list \
        "* supply, and the bias block with both servo loops closed" \
        "vdd vdd 0 {vdd}" \
        "vss vss 0 0" \
        "ibias vdd ibias 20u" \
        "xbias ibias vtail vtail vcm vrect vrect idac vdd vss pld_bias" \
        "" \
        "* 50 ohm port" \
        {*}$source \
        "" \
        "* input network with the short switch open" \
        "xinput rfin inp inn vcm vss vdd vss pld_input" \
        "" \
        "* chain with the trim at code 64 and half low" \
        "xchain inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n vtail idac" \
        "+ vss vss vss vss vss vss vdd vss vdd vss pld_chain" \
        "" \
        "* rectifiers, each into its own held output" \
        "xrect0 inp inn out0 vrect vdd vss pld_rect" \
        "vhold0 out0 vss dc $vout_held"]
    for {set k 1} {$k <= 6} {incr k} {
        lappend lines "xrect$k o${k}p o${k}n out$k vrect vdd vss pld_rect" "vhold$k out$k vss dc $vout_held"
    }
    lappend lines "" \
        "* decision filter on stage 6, latch clock low" \
        "xcmp o6p o6n vss cmp vdd vss pld_cmp" \
        "" \
        "* wire loads of pld_core" \
        "* The output's own wire load is left out, because every rectifier output is held." \
        "xwire_vrect vrect vss cparasitic c=30f" \
        "xwire_vtail vtail vss cparasitic c=30f"
    return $lines
}

proc model::write_deck {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Write the AC and .noise deck
proc model::small_signal_deck {folder header netlist} {
    variable frequency
    set lines [list "PukLogDetect model blocks, AC and noise" ""]
    lappend lines {*}[includes $header $netlist pld_chain] "" \
        {*}[block_top [list "vport rf_source 0 dc 0 ac 1" "rport rf_source rfin 50"]] "" \
        "* KLU breaks .noise" \
        ".option sparse" \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 $frequency $frequency" \
        "let a0 = v(inp) - v(inn)" \
        "* A matched load would see half of the 1 V source, so the gain is taken against that." \
        "let input_gain = db(a0 / 0.5)" \
        "echo \"model: input_gain_db \$&input_gain\""
    set previous a0
    for {set k 1} {$k <= 6} {incr k} {
        lappend lines "let a$k = v(o${k}p) - v(o${k}n)" \
            "let gain_$k = db(a$k / $previous)" \
            "echo \"model: stage_${k}_gain_db \$&gain_$k\""
        set previous a$k
    }
    lappend lines "let chain_gain = mag(a6 / a0)" \
        "echo \"model: chain_gain \$&chain_gain\"" \
        "" \
        "* Integrate the stage 6 output noise over the chain's bandwidth and refer it to the chain input" \
        "noise v(o6p, o6n) vport dec 20 1meg 10g" \
        "setplot noise2" \
        "let noise_uv = onoise_total / ac1.chain_gain * 1e6" \
        "echo \"model: noise_uv \$&noise_uv\"" \
        ".endc" \
        ".end"
    return [write_deck [file join $folder small_signal.sp] $lines]
}

# Write the output filter deck
proc model::filter_deck {folder header netlist} {
    variable vout_held
    set lines [list "PukLogDetect model output filter" ""]
    lappend lines {*}[includes $header $netlist pld_lpf] "" \
        "vss vss 0 0" \
        "* test current that sets the held output level" \
        "itest vss vout dc {$vout_held / 1k} ac 1" \
        "xlpf vout vss pld_lpf" \
        "cload vout vss 1p" "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let filter_ohm = v(vout) / ($vout_held / 1k)" \
        "echo \"model: filter_ohm \$&filter_ohm\"" \
        "ac dec 100 100k 1g" \
        "let response = db(v(vout)) - db(v(vout)\[0\])" \
        "meas ac corner find frequency when response = -3" \
        "let filter_tau_ns = 1e9 / (2 * pi * corner)" \
        "echo \"model: filter_tau_ns \$&filter_tau_ns\"" \
        ".endc" \
        ".end"
    return [write_deck [file join $folder filter.sp] $lines]
}

# Write the block transient deck
proc model::transient_deck {folder header netlist} {
    variable ramp
    variable max_step
    set levels [schedule]
    set stop [lindex $levels end 2]
    set names {}
    set saves {v(inp) v(inn)}
    for {set k 0} {$k <= 6} {incr k} {
        lappend names a$k
        lappend saves i(vhold$k)
        if {$k > 0} {
            lappend saves v(o${k}p) v(o${k}n)
        }
    }
    for {set k 0} {$k <= 6} {incr k} {
        lappend names i$k
    }
    set lines [list "PukLogDetect model blocks, stepped 900 MHz level" ""]
    lappend lines {*}[includes $header $netlist pld_chain] "" \
        {*}[block_top [stepped_source $levels $ramp]] "" \
        ".option method=gear reltol=1e-3" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=8" \
        "save [join $saves]" \
        "tran $max_step [format %.6g $stop] 0 $max_step" \
        "let a0 = v(inp) - v(inn)"
    for {set k 1} {$k <= 6} {incr k} {
        lappend lines "let a$k = v(o${k}p) - v(o${k}n)"
    }
    for {set k 0} {$k <= 6} {incr k} {
        lappend lines "let i$k = i(vhold$k)"
    }
    lappend lines "wrdata blocks.dat [join $names]" \
        "let transient_end = time\[length(time) - 1\]" \
        "echo \"model: transient_end \$&transient_end\"" \
        ".endc" \
        ".end"
    return [write_deck [file join $folder transient.sp] $lines]
}

# Simulation

# Find the failures that ngspice reports only in its log
proc model::log_faults {text} {
    set faults [measure::ngspice_faults $text]
    foreach line [split $text \n] {
        if {[regexp {measure.*failed} $line]} {
            lappend faults [string trim $line]
        }
    }
    return $faults
}

# Read the values that a deck echoes as "model: NAME VALUE"
proc model::log_values {path names} {
    if {![file readable $path]} {
        fail "no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set faults [log_faults $text]
    if {[llength $faults] > 0} {
        fail "ngspice: [join [lrange $faults 0 2] {; }]; see $path"
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^model: (\w+) (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                fail "$path: $name is '$value', not a number"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$path holds no value of $name"
        }
    }
    return $values
}

# Start ngspice on a deck in its folder and return the pipeline
proc model::start {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    file delete $log
    set here [pwd]
    cd $folder
    set status [catch {open "|ngspice -b [file tail $deck] >& [file tail $log]" w} pipeline]
    cd $here
    if {$status} {
        fail "ngspice did not start: $pipeline"
    }
    return [list $pipeline $log [clock milliseconds]]
}

# Wait for ngspice to end and return its wall time in seconds
proc model::finish {run} {
    lassign $run pipeline log started
    set status [catch {close $pipeline} message options]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "ngspice exited with [lindex $code 2]; see $log"
        }
        fail "ngspice failed: $message; see $log"
    }
    return $seconds
}

proc model::simulate {deck names} {
    say "simulating [file tail $deck]"
    set seconds [finish [start $deck]]
    say "[file tail $deck] ran for [format %.1f $seconds] s by the wall clock"
    return [list [log_values [file rootname $deck].log $names] $seconds]
}

# Measure every level of the block transient
#
# Each level gives the 900 MHz amplitudes a0 to a6 in mV and the rectifier
# currents i0 to i6 in uA, over the last whole periods of the level.
proc model::measure_levels {table levels} {
    variable frequency
    variable window_periods
    set times [measure::column $table time]
    if {[lindex $times end] < [lindex $levels end 2] - 1e-12} {
        fail "the transient ends at [lindex $times end] s, before its last level at [lindex $levels end 2] s"
    }
    set measured {}
    foreach level $levels {
        lassign $level dbm start end
        set amplitudes {}
        set currents {}
        for {set k 0} {$k <= 6} {incr k} {
            lappend amplitudes [expr {1e3 * [fundamental $times [measure::column $table a$k] $frequency $end $window_periods]}]
            set from [expr {$end - $window_periods / double($frequency)}]
            lappend currents [expr {1e6 * [window_mean $times [measure::column $table i$k] $from $end]}]
        }
        lappend measured [dict create dbm $dbm amplitudes $amplitudes currents $currents]
    }
    return $measured
}

# Build one rectifier's table from the measured levels
#
# Rows whose drive does not rise by at least 0.1 percent over the last one
# kept are dropped. They come from stages that are already limiting, where
# the drive holds still while the level rises.
proc model::rect_rows {measured k} {
    set rows {}
    set kept -1.0
    foreach level $measured {
        set current [lindex [dict get $level currents] $k]
        if {[dict get $level dbm] eq "none"} {
            set drive 0.0
        } else {
            set drive [lindex [dict get $level amplitudes] [expr {max($k - 1, 0)}]]
        }
        if {$kept < 0.0 || $drive > 1.001 * $kept} {
            lappend rows [list $drive $current]
            set kept $drive
        }
    }
    return $rows
}

# Compare the tanh law with each measured stage
proc model::tanh_departure {measured gains limits} {
    set report {}
    for {set k 1} {$k <= 6} {incr k} {
        set gain [expr {pow(10.0, [lindex $gains $k-1] / 20.0)}]
        set limit [lindex $limits $k-1]
        set worst 0.0
        set worst_dbm ""
        foreach level $measured {
            if {[dict get $level dbm] eq "none"} {
                continue
            }
            set input [lindex [dict get $level amplitudes] $k-1]
            set output [lindex [dict get $level amplitudes] $k]
            set predicted [expr {$limit * tanh($gain * $input / $limit)}]
            set departure [expr {20.0 * log10($predicted / $output)}]
            if {abs($departure) > abs($worst)} {
                set worst $departure
                set worst_dbm [dict get $level dbm]
            }
        }
        lappend report [list $k $worst $worst_dbm]
    }
    return $report
}

# Parameter file

# Check a parameter set against the rules of the file
proc model::check_parameters {parameters} {
    foreach key {input_gain_db stages rect filter_ohm filter_tau_ns noise_uv offset_uv} {
        if {![dict exists $parameters $key]} {
            fail "the parameter set has no $key"
        }
    }
    foreach key {input_gain_db filter_ohm filter_tau_ns noise_uv offset_uv} {
        set value [dict get $parameters $key]
        if {![string is double -strict $value]} {
            fail "$key is '$value', not a number"
        }
    }
    set stages [dict get $parameters stages]
    if {[llength $stages] != 6} {
        fail "[llength $stages] stages, not 6"
    }
    foreach stage $stages {
        if {[llength $stage] != 2 || ![string is double -strict [lindex $stage 0]]
            || ![string is double -strict [lindex $stage 1]] || [lindex $stage 1] <= 0} {
            fail "stage '$stage' is not a gain and a positive limit"
        }
    }
    set tables [dict get $parameters rect]
    for {set k 0} {$k <= 6} {incr k} {
        if {![dict exists $tables $k]} {
            fail "rect$k has no table"
        }
        set rows [dict get $tables $k]
        if {[llength $rows] < 3} {
            fail "rect$k has [llength $rows] rows, fewer than 3"
        }
        set previous ""
        foreach row $rows {
            if {[llength $row] != 2 || ![string is double -strict [lindex $row 0]]
                || ![string is double -strict [lindex $row 1]]} {
                fail "rect$k row '$row' is not a drive and a current"
            }
            set drive [lindex $row 0]
            if {$previous eq ""} {
                if {$drive != 0.0} {
                    fail "rect$k starts at $drive mV, not at a 0 mV row"
                }
            } elseif {$drive <= $previous} {
                fail "rect$k does not rise: $drive mV follows $previous mV"
            }
            set previous $drive
        }
    }
}

proc model::write_parameters {path parameters} {
    check_parameters $parameters
    set lines [list "# PukLogDetect model parameters from the block simulations, written by scripts/model.tcl"]
    if {[dict exists $parameters corner]} {
        lappend lines "corner [dict get $parameters corner]"
    }
    lappend lines "input_gain_db [format %.6g [dict get $parameters input_gain_db]]"
    set k 0
    foreach stage [dict get $parameters stages] {
        incr k
        lappend lines [format "stage %d %.6g %.6g" $k {*}$stage]
    }
    for {set k 0} {$k <= 6} {incr k} {
        foreach row [dict get $parameters rect $k] {
            lappend lines [format "rect %d %.6g %.6g" $k {*}$row]
        }
    }
    foreach key {filter_ohm filter_tau_ns noise_uv offset_uv} {
        if {$key eq "noise_uv"} {
            lappend lines "# noise_uv is a .noise estimate, because ngspice devices make no noise in transient"
        }
        lappend lines "$key [format %.6g [dict get $parameters $key]]"
    }
    if {[dict exists $parameters lsb_uv]} {
        lappend lines "lsb_uv [format %.6g [dict get $parameters lsb_uv]]"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc model::read_parameters {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set parameters [dict create]
    set stages [dict create]
    set tables [dict create]
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        set key [lindex $fields 0]
        switch -- $key {
            corner {
                if {[llength $fields] != 2} {
                    fail "$path line $number: corner takes one name"
                }
                if {[dict exists $parameters corner]} {
                    fail "$path line $number: corner appears twice"
                }
                dict set parameters corner [lindex $fields 1]
            }
            input_gain_db - filter_ohm - filter_tau_ns - noise_uv - offset_uv - lsb_uv {
                if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
                    fail "$path line $number: '$line' is not $key and a number"
                }
                if {[dict exists $parameters $key]} {
                    fail "$path line $number: $key appears twice"
                }
                dict set parameters $key [lindex $fields 1]
            }
            stage {
                lassign $fields - k gain limit
                if {[llength $fields] != 4 || $k ni {1 2 3 4 5 6} || ![string is double -strict $gain]
                    || ![string is double -strict $limit]} {
                    fail "$path line $number: '$line' is not a stage row"
                }
                if {[dict exists $stages $k]} {
                    fail "$path line $number: stage $k appears twice"
                }
                dict set stages $k [list $gain $limit]
            }
            rect {
                lassign $fields - k drive current
                if {[llength $fields] != 4 || $k ni {0 1 2 3 4 5 6} || ![string is double -strict $drive]
                    || ![string is double -strict $current]} {
                    fail "$path line $number: '$line' is not a rect row"
                }
                dict lappend tables $k [list $drive $current]
            }
            default {
                fail "$path line $number: unknown key $key"
            }
        }
    }
    set ordered {}
    for {set k 1} {$k <= 6} {incr k} {
        if {![dict exists $stages $k]} {
            fail "$path has no stage $k"
        }
        lappend ordered [dict get $stages $k]
    }
    dict set parameters stages $ordered
    dict set parameters rect $tables
    check_parameters $parameters
    return $parameters
}

# Simulate the blocks at one corner and write their parameter file
proc model::parameters {folder header netlist corner} {
    variable offset_uv
    variable vout_held
    set folder [file normalize $folder]
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    file mkdir $folder
    set seconds 0.0

    # Simulate the input network, the stage gains and the noise
    set deck [small_signal_deck $folder $header $netlist]
    set names {input_gain_db chain_gain noise_uv}
    for {set k 1} {$k <= 6} {incr k} {
        lappend names stage_${k}_gain_db
    }
    lassign [simulate $deck $names] small elapsed
    set seconds [expr {$seconds + $elapsed}]
    say "noise_uv is a .noise estimate, because ngspice devices make no noise in transient"

    # Simulate the output filter
    lassign [simulate [filter_deck $folder $header $netlist] {filter_ohm filter_tau_ns}] filter elapsed
    set seconds [expr {$seconds + $elapsed}]

    # Step the 900 MHz level through the blocks
    set levels [schedule]
    lassign [simulate [transient_deck $folder $header $netlist] {transient_end}] - elapsed
    set seconds [expr {$seconds + $elapsed}]
    set data [file join $folder blocks.dat]
    say "reading $data"
    set measured [measure_levels [read_blocks $data] $levels]

    # Take each stage's limit from the top level
    set top [lindex $measured end]
    set gains {}
    set limits {}
    set stages {}
    for {set k 1} {$k <= 6} {incr k} {
        set gain [dict get $small stage_${k}_gain_db]
        set limit [lindex [dict get $top amplitudes] $k]
        lappend gains $gain
        lappend limits $limit
        lappend stages [list $gain $limit]
    }
    foreach row [tanh_departure $measured $gains $limits] {
        lassign $row k worst dbm
        say [format "stage %d: tanh law departs at most %+.2f dB from the measured amplitude (at %s dBm), for information" $k $worst $dbm]
    }

    set tables [dict create]
    for {set k 0} {$k <= 6} {incr k} {
        dict set tables $k [rect_rows $measured $k]
    }
    set parameters [dict create corner $corner \
        input_gain_db [dict get $small input_gain_db] \
        stages $stages rect $tables \
        filter_ohm [dict get $filter filter_ohm] \
        filter_tau_ns [dict get $filter filter_tau_ns] \
        noise_uv [dict get $small noise_uv] \
        offset_uv $offset_uv]
    set path [write_parameters [file join $folder params.txt] $parameters]
    say "block simulations at $corner took [format %.1f $seconds] s by the wall clock"
    say "wrote $path"
    return $path
}

# Model sweep

# Compile and run the model's sweep and return its {dBm vout_mv} points
proc model::sweep {folder params} {
    variable sweep_first
    variable sweep_last
    set sources [list [file normalize rtl/pld_model_sweep_tb.sv] [file normalize rtl/pld_model.sv]]
    foreach source $sources {
        if {![file readable $source]} {
            fail "cannot read $source"
        }
    }
    set folder [file normalize $folder]
    set params [file normalize $params]
    file mkdir $folder
    set compiled [file join $folder model.vvp]
    set out [file join $folder model_sweep.txt]
    set log [file join $folder model_sweep.log]
    file delete $compiled $out $log

    # Compile
    say "compiling [join [lmap source $sources {file tail $source}]]"
    if {[catch {exec iverilog -g2012 -o $compiled {*}$sources 2>@1} message]} {
        fail "iverilog failed: $message"
    }

    # Run the sweep
    say "sweeping the model with $params"
    set status [catch {exec vvp -n $compiled +params=$params +out=$out 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        fail "vvp failed: [lindex [split $output \n] end]; see $log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {error:|fatal} $line]} {
            fail "vvp: [string trim $line]; see $log"
        }
    }
    if {![regexp {model sweep: (\d+) levels written to (\S+)} $output -> count written]} {
        fail "the sweep never reported its levels; see $log"
    }
    if {[file normalize $written] ne $out} {
        fail "the sweep wrote $written, not $out"
    }

    # Read the points, one level a line
    if {![file readable $out]} {
        fail "cannot read $out"
    }
    set channel [open $out r]
    set lines [split [read $channel] \n]
    close $channel
    set points {}
    set expected $sweep_first
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        lassign $fields dbm vout
        if {[llength $fields] != 2 || ![string is integer -strict $dbm] || ![string is double -strict $vout]
            || [string match -nocase *nan* $vout] || [string match -nocase *inf* $vout]} {
            fail "$out line $number: '$line' is not a level and an output"
        }
        if {$dbm != $expected} {
            fail "$out line $number: level $dbm dBm where $expected dBm was due"
        }
        lappend points [list $dbm [expr {double($vout)}]]
        incr expected
    }
    set want [expr {$sweep_last - $sweep_first + 1}]
    if {[llength $points] != $want || $count != $want} {
        fail "$out holds [llength $points] levels and the sweep reported $count, not $want from $sweep_first to $sweep_last dBm"
    }
    say "read [llength $points] levels from $out"
    return $points
}

# Agreement

# Compare the model with the transistors at the three levels
#
# Both are {dbm vout_mv} lists. The transistors' slope between their outer
# levels is the 1 dB output step that every difference is divided by.
proc model::agreement {model transistors} {
    if {[llength $transistors] != 3} {
        fail "[llength $transistors] transistor levels, not 3"
    }
    set sorted [lsort -real -index 0 $transistors]
    lassign [lindex $sorted 0] low_dbm low_mv
    lassign [lindex $sorted end] high_dbm high_mv
    if {!($high_dbm > $low_dbm)} {
        fail "the transistor levels $low_dbm and $high_dbm dBm do not span a range"
    }
    set slope [expr {($high_mv - $low_mv) / double($high_dbm - $low_dbm)}]
    if {$slope <= 0.0} {
        fail "the transistor output falls from $low_mv mV at $low_dbm dBm to $high_mv mV at $high_dbm dBm"
    }
    set result [dict create slope $slope]
    foreach point $sorted {
        lassign $point dbm transistor_mv
        set found ""
        foreach candidate $model {
            if {[lindex $candidate 0] == $dbm} {
                set found [lindex $candidate 1]
            }
        }
        if {$found eq ""} {
            fail "the model sweep has no level at $dbm dBm"
        }
        dict set result levels $dbm [dict create model $found transistor $transistor_mv \
            error_db [expr {abs($found - $transistor_mv) / $slope}]]
    }
    return $result
}
