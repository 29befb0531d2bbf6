# Transistor power sweep

source [file join [file dirname [file normalize [info script]]] log_fit.tcl]

namespace eval sweep {
    variable first_dbm -65.0
    variable step_db 2.5
    variable level_count 29
    variable levels_per_part 4
}

proc sweep::fail {message} {
    return -code error -errorcode {SWEEP} "sweep: $message"
}

# Spell a level as the bench names it (m62p5 for -62.5 dBm, p5 for +5 dBm)
proc sweep::label {dbm} {
    set text [format %g [expr {abs($dbm)}]]
    set text [string map {. p} $text]
    if {$dbm < 0} {
        return m$text
    } elseif {$dbm > 0} {
        return p$text
    }
    return $text
}

proc sweep::level_of {label} {
    if {![regexp {^([mp]?)([0-9]+)(?:p([0-9]+))?$} $label -> sign whole fraction]} {
        fail "'$label' does not name a level"
    }
    set text [string trimleft $whole 0]
    if {$text eq ""} {
        set text 0
    }
    if {$fraction ne ""} {
        append text .$fraction
    }
    if {$sign eq "m"} {
        set text -$text
    }
    if {($sign eq "") != ($text == 0)} {
        fail "'$label' has a sign that does not fit its level"
    }
    return [expr {double($text)}]
}

proc sweep::levels {} {
    variable first_dbm
    variable step_db
    variable level_count
    set result {}
    for {set index 0} {$index < $level_count} {incr index} {
        lappend result [expr {$first_dbm + $step_db * $index}]
    }
    return $result
}

proc sweep::part_count {} {
    variable level_count
    variable levels_per_part
    return [expr {($level_count + $levels_per_part - 1) / $levels_per_part}]
}

# List the levels that one part of the bench covers
proc sweep::part_levels {part} {
    variable levels_per_part
    set first [expr {$part * $levels_per_part}]
    return [lrange [levels] $first [expr {$first + $levels_per_part - 1}]]
}

# Read one run's levels, outputs and analysis time from its log
proc sweep::read_run {folder} {
    set deck [file join $folder run.sp]
    set log [file join $folder run.log]
    foreach path [list $deck $log] {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
    }

    # Take the part from the last definition, which is the one in force
    set channel [open $deck r]
    set part ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^\.param\s+part\s*=\s*(\S+)\s*$} $line -> value]} {
            set part $value
        }
    }
    close $channel
    if {![string is double -strict $part] || $part != round($part)} {
        fail "$deck sets no whole part ('$part')"
    }
    set part [expr {int(round($part))}]

    set channel [open $log r]
    set outputs [dict create]
    set wall_s ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^vout_(\w+)_mv\s*=(.*)$} $line -> label value]} {
            set value [string trim $value]
            set dbm [level_of $label]
            if {![log_fit::number $value]} {
                fail "$log: '$value' at $label is not a number"
            }
            if {[dict exists $outputs $dbm]} {
                fail "$log prints $label twice"
            }
            dict set outputs $dbm $value
        } elseif {[regexp {^Total analysis time \(seconds\) = (\S+)} $line -> value]} {
            set wall_s $value
        }
    }
    close $channel

    # Check the run printed exactly its own levels
    set expected [part_levels $part]
    if {[lsort -real [dict keys $outputs]] ne [lsort -real $expected]} {
        fail "$log holds levels {[dict keys $outputs]} for part $part, not {$expected}"
    }
    if {![log_fit::number $wall_s]} {
        fail "$log gives no analysis time"
    }
    return [dict create part $part outputs $outputs wall_s $wall_s]
}

# Collect every part of one corner
proc sweep::collect {corner_out} {
    set folders [lsort [glob -nocomplain -type d [file join $corner_out spec sweep *]]]
    set runs [dict create]
    foreach folder $folders {
        set run [read_run $folder]
        set part [dict get $run part]
        if {[dict exists $runs $part]} {
            fail "part $part appears twice under $corner_out"
        }
        dict set runs $part [dict merge $run [dict create folder $folder]]
    }
    for {set part 0} {$part < [part_count]} {incr part} {
        if {![dict exists $runs $part]} {
            fail "the run of part $part is missing under $corner_out"
        }
    }
    if {[dict size $runs] != [part_count]} {
        fail "[dict size $runs] runs under $corner_out, not [part_count]"
    }

    set points {}
    foreach dbm [levels] {
        set part [expr {int(round(($dbm - $::sweep::first_dbm) / $::sweep::step_db)) / $::sweep::levels_per_part}]
        set outputs [dict get $runs $part outputs]
        if {![dict exists $outputs $dbm]} {
            fail "level $dbm dBm is missing under $corner_out"
        }
        lappend points [list $dbm [dict get $outputs $dbm]]
    }
    return [dict create runs $runs points $points]
}

# Run the bench's parts at one corner through signoff
proc sweep::simulate {options corner corner_out} {
    set parts {}
    for {set part 0} {$part < [part_count]} {incr part} {
        lappend parts $part
    }
    set times $corner_out.time
    set command [list /usr/bin/time -f "%e %U %S" -o $times {*}[dict get $options signoff] sim \
        [dict get $options config] sweep --corner $corner --at part=[join $parts ,] \
        -j [dict get $options cores] --out $corner_out]
    if {[dict get $options schematic]} {
        lappend command --schematic
    }
    puts "sweep: $corner: [join $command]"
    flush stdout

    # Clear old runs first, so that none of them is taken as finished
    file delete -force $corner_out $times
    file mkdir [file dirname $times]

    # Relay signoff's output, and name each run as its log completes
    variable finished 0
    variable reported {}
    variable poll_id
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list sweep::relay $channel $corner]
    poll $corner $corner_out
    vwait ::sweep::finished
    after cancel $poll_id
    poll $corner $corner_out 0
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        fail "signoff sim failed at $corner: $message"
    }

    # Report the corner's wall time and the CPU time of all its simulations
    if {![file readable $times]} {
        fail "no time record $times from /usr/bin/time"
    }
    set channel [open $times r]
    set fields [lindex [split [string trim [read $channel]] \n] end]
    close $channel
    if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 1]] || ![string is double -strict [lindex $fields 2]]} {
        fail "$times holds '$fields', not wall, user and system seconds"
    }
    lassign $fields wall user system
    puts [format "sweep: %s: %.1f minutes, %.1f core-minutes" $corner [expr {$wall / 60.0}] [expr {($user + $system) / 60.0}]]
}

proc sweep::relay {channel corner} {
    if {[gets $channel line] >= 0} {
        puts "sweep: $corner: $line"
        flush stdout
    } elseif {[eof $channel]} {
        fileevent $channel readable {}
        set ::sweep::finished 1
    }
}

proc sweep::poll {corner corner_out {again 1}} {
    variable reported
    foreach folder [lsort [glob -nocomplain -type d [file join $corner_out spec sweep *]]] {
        set log [file join $folder run.log]
        if {$folder in $reported || ![file readable $log]} {
            continue
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {[regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
            puts "sweep: $corner: [file tail $folder] finished, $seconds s of analysis by the wall clock"
            flush stdout
            lappend reported $folder
        }
    }
    if {$again} {
        variable poll_id [after 5000 [list sweep::poll $corner $corner_out]]
    }
}

proc sweep::report_table {corner result} {
    puts "sweep: $corner: runs"
    puts "  part  analysis (s)  folder"
    dict for {part run} [dict get $result runs] {
        puts [format "  %4d  %12.0f  %s" $part [dict get $run wall_s] [dict get $run folder]]
    }
    puts "sweep: $corner: VOUT"
    puts "  level (dBm)  VOUT (mV)"
    foreach point [dict get $result points] {
        puts [format "  %11.1f  %9.2f" {*}$point]
    }
}

proc sweep::report_fit {corner fit} {
    puts "sweep: $corner: log error"
    puts "  level (dBm)  error (dB)"
    foreach pair [dict get $fit errors] {
        puts [format "  %11.1f  %+10.3f" {*}$pair]
    }
    puts [format "sweep: %s: slope %.3f mV/dB, 1 dB range %.2f to %.2f dBm, %.2f dB" \
        $corner [dict get $fit slope] [dict get $fit low] [dict get $fit high] [dict get $fit span]]
    foreach side {low high} {
        if {[dict get $fit ${side}_open]} {
            puts "sweep: $corner: the error stays within 1 dB to the $side end of the sweep, so that end is the sweep's"
        }
    }
}

# Write the points for the log fit's own command
proc sweep::write_points {path points} {
    set channel [open $path w]
    foreach point $points {
        puts $channel [format "%g %.6g" {*}$point]
    }
    close $channel
}

proc sweep::usage {} {
    puts stderr "usage: tclsh scripts/sweep.tcl ?--corners LIST? ?--cores N? ?--out DIR? ?--config FILE? ?--signoff COMMAND? ?--schematic?"
    exit 2
}

proc sweep::main {arguments} {
    set options [dict create corners {tt ss_hot ss_cold ff_cold} cores 8 out build/sweep \
        config signoff/puklogdetect.toml signoff signoff schematic 0]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --schematic {
                dict set options schematic 1
            }
            --corners - --cores - --out - --config - --signoff {
                if {[llength $arguments] == 0} {
                    usage
                }
                set arguments [lassign $arguments value]
                dict set options [string range $option 2 end] $value
            }
            default {
                usage
            }
        }
    }
    set corners [split [string map {, " "} [dict get $options corners]]]
    set corners [lsearch -all -inline -not -exact $corners ""]
    if {[llength $corners] == 0} {
        usage
    }
    if {![string is integer -strict [dict get $options cores]] || [dict get $options cores] < 1} {
        usage
    }

    # Sweep each corner, then fit it
    set failed {}
    foreach corner $corners {
        set corner_out [file join [dict get $options out] $corner]
        puts "sweep: $corner: [part_count] runs of up to $::sweep::levels_per_part levels into $corner_out"
        if {[catch {
            simulate $options $corner $corner_out
            set result [collect $corner_out]
            report_table $corner $result
            write_points [file join $corner_out sweep.dat] [dict get $result points]
            report_fit $corner [log_fit::fit [dict get $result points]]
        } message]} {
            puts "sweep: $corner: failed: [regsub {^sweep: } $message {}]"
            lappend failed $corner
        }
        flush stdout
    }

    if {[llength $failed] > 0} {
        puts "sweep: failed at [join $failed {, }]"
        exit 1
    }
    puts "sweep: done at [join $corners {, }]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sweep::main $argv
}
