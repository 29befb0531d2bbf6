# Waveform measurements

namespace eval measure {
    namespace export *
}

proc measure::fail {message} {
    return -code error -errorcode {MEASURE} "measure: $message"
}

# Read an ngspice wrdata table written with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set names {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $names] == 0} {
            set names $fields
            if {[lindex $names 0] ni {time frequency v-sweep}} {
                fail "$path: first column is [lindex $names 0], not time, frequency or v-sweep"
            }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            fail "$path line $number: [llength $fields] fields under [llength $names] names"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]} {
                fail "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        fail "$path holds [llength $rows] rows of data"
    }

    # Transpose into columns
    set table [dict create]
    set index 0
    foreach name $names {
        if {[dict exists $table $name]} {
            fail "$path: column $name appears twice"
        }
        set column {}
        foreach row $rows {
            lappend column [lindex $row $index]
        }
        dict set table $name $column
        incr index
    }

    # Check the scale rises
    set scale [dict get $table [lindex $names 0]]
    set previous [lindex $scale 0]
    foreach value [lrange $scale 1 end] {
        if {$value < $previous} {
            fail "$path: [lindex $names 0] falls from $previous to $value"
        }
        set previous $value
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        fail "no column $name (columns: [dict keys $table])"
    }
    return [dict get $table $name]
}

# Interpolate a waveform at one time
proc measure::value_at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        fail "time $t lies outside [lindex $times 0] to [lindex $times end]"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# List the times at which a waveform crosses a level
proc measure::crossings {times values level edge {after -1e99}} {
    if {$edge ni {rise fall}} {
        fail "edge must be rise or fall, not $edge"
    }
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set up [expr {$v0 < $level && $v1 >= $level}]
        set down [expr {$v0 > $level && $v1 <= $level}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t >= $after} {
                lappend found $t
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

proc measure::first_crossing {times values level edge {after -1e99}} {
    set found [crossings $times $values $level $edge $after]
    if {[llength $found] == 0} {
        fail "no $edge crossing of $level after $after"
    }
    return [lindex $found 0]
}

# Average a waveform over a window by the trapezoid rule
proc measure::mean_over {times values from to} {
    if {$to <= $from} {
        fail "empty window $from to $to"
    }
    set area 0.0
    set previous_t $from
    set previous_v [value_at $times $values $from]
    foreach t $times v $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set last [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($last + $previous_v) * ($to - $previous_t)}]
    return [expr {$area / ($to - $from)}]
}

proc measure::difference {first second} {
    if {[llength $first] != [llength $second]} {
        fail "waveforms of [llength $first] and [llength $second] points"
    }
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# Take the input-referred offset from the input at output zero crossings
#
# The output is A (vin + offset), so it crosses zero where vin equals minus
# the offset. Averaging a rising and a falling crossing cancels the chain's
# delay against the slope of the test tone.
proc measure::residual_offset {times vin vout after} {
    set rise [first_crossing $times $vout 0.0 rise $after]
    set fall [first_crossing $times $vout 0.0 fall $after]
    set at_rise [value_at $times $vin $rise]
    set at_fall [value_at $times $vin $fall]
    return [expr {-0.5 * ($at_rise + $at_fall)}]
}

# Find the input offset of a DC sweep from its output zero crossing
proc measure::sweep_offset {vin vout} {
    set rise [crossings $vin $vout 0.0 rise]
    set fall [crossings $vin $vout 0.0 fall]
    set all [concat $rise $fall]
    if {[llength $all] != 1} {
        fail "the sweep crosses zero [llength $all] times, not once"
    }
    return [expr {-[lindex $all 0]}]
}

# Find the -3 dB bandwidth of a low-pass response in dB
#
# The gain is read at a reference frequency in the passband, and the corner
# is interpolated in log frequency between the points on either side.
proc measure::bandwidth {frequencies gains reference} {
    set gain [value_at $frequencies $gains $reference]
    set previous_f ""
    foreach f $frequencies g $gains {
        if {$f <= $reference} {
            set previous_f $f
            set previous_g $g
            continue
        }
        if {$g < $gain - 3.0} {
            set fraction [expr {($previous_g - ($gain - 3.0)) / ($previous_g - $g)}]
            set corner [expr {exp(log($previous_f) + $fraction * log($f / $previous_f))}]
            return [dict create gain $gain bandwidth $corner]
        }
        set previous_f $f
        set previous_g $g
    }
    fail "the response never falls 3 dB below its gain of [format %.2f $gain] dB"
}

# Fit the three detector levels
#
# The slope is taken between the outer levels and the error is that of the
# middle level against the line through them, in dB.
proc measure::log_step {levels outputs} {
    if {[llength $levels] != 3 || [llength $outputs] != 3} {
        fail "three levels and three outputs needed, got [llength $levels] and [llength $outputs]"
    }
    lassign $levels p1 p2 p3
    lassign $outputs v1 v2 v3
    if {!($p1 < $p2 && $p2 < $p3)} {
        fail "levels $levels do not rise"
    }
    set slope [expr {double($v3 - $v1) / ($p3 - $p1)}]
    if {$slope <= 0.0} {
        fail "output does not rise with input power (slope $slope)"
    }
    set line [expr {$v1 + $slope * ($p2 - $p1)}]
    set error_db [expr {($v2 - $line) / $slope}]
    return [dict create slope $slope step_error $error_db step_error_abs [expr {abs($error_db)}]]
}

# Find where a level waveform holds steady
#
# Each plateau is {level start end}, with the level read at its middle so that
# a sample caught on the ramp into it or out of it does not name it.
proc measure::plateaus {times level {minimum_length 1e-9} {tolerance 0.01}} {
    set found {}
    set start_t [lindex $times 0]
    set start_v [lindex $level 0]
    set end_t $start_t
    foreach t [lrange $times 1 end] v [lrange $level 1 end] {
        if {abs($v - $start_v) <= $tolerance} {
            set end_t $t
            continue
        }
        if {$end_t - $start_t >= $minimum_length} {
            lappend found [list [value_at $times $level [expr {0.5 * ($start_t + $end_t)}]] $start_t $end_t]
        }
        set start_t $t
        set start_v $v
        set end_t $t
    }
    if {$end_t - $start_t >= $minimum_length} {
        lappend found [list [value_at $times $level [expr {0.5 * ($start_t + $end_t)}]] $start_t $end_t]
    }
    return $found
}

# Read a bus of logic levels as an unsigned integer
proc measure::code_at {table names t threshold} {
    set times [column $table time]
    set code 0
    set weight 1
    foreach name $names {
        if {[value_at $times [column $table $name] $t] > $threshold} {
            incr code $weight
        }
        set weight [expr {$weight * 2}]
    }
    return $code
}

# Time the calibration and read the held trim
proc measure::calibration {table} {
    set times [column $table time]
    set half [expr {0.5 * [lindex [column $table v(vdd)] end]}]
    set release [first_crossing $times [column $table v(rst_n)] $half rise]
    set done [first_crossing $times [column $table v(done)] $half rise $release]
    set bits {v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)}
    set code [code_at $table $bits [lindex $times end] $half]
    return [dict create release $release done $done done_us [expr {($done - $release) * 1e6}] code $code]
}

# Run a figure script on its data file
#
# The file is the one argument, or the bench's file in SIGNOFF_DIR. Any
# failure exits non-zero, so the bench's run is void and never a pass.
proc measure::main {script default_file command} {
    global argv env
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh $script.tcl ?DATA?"
        exit 2
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) $default_file]
    } else {
        puts stderr "$script: no data file given and SIGNOFF_DIR is not set"
        exit 2
    }
    puts stderr "$script: reading $path"
    if {[catch {uplevel #0 [list {*}$command $path]} message]} {
        puts stderr "$script: $message"
        exit 1
    }
}

proc measure::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

# List the subcircuits that a netlist defines, through its includes
proc measure::subcircuits {path {depth 0}} {
    if {$depth > 4} {
        fail "$path: includes nest more than four deep"
    }
    if {![file readable $path]} {
        fail "cannot read the netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        } elseif {[regexp -nocase {^\s*\.inc\w*\s+["']?([^"'\s]+)} $line -> file]} {
            if {[file pathtype $file] ne "absolute"} {
                set file [file join [file dirname $path] $file]
            }
            lappend names {*}[subcircuits $file [expr {$depth + 1}]]
        }
    }
    return $names
}

# List the lines of an ngspice log that report a failed run
proc measure::ngspice_faults {text} {
    set faults {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y|error:|simulation\(s\) aborted|Timestep too small|no such (vector|variable)|Warning from checkvalid|Transient op} $line]} {
            lappend faults [string trim $line]
        }
    }
    return $faults
}
