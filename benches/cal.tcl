# Calibration bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cal_figures.tcl]

namespace eval calibration {
    variable root $::root
    variable nodes {v(vdd) v(rst_n) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(tone_amp)
        v(xcore.inp) v(xcore.inn) v(xcore.o6p) v(xcore.o6n)}

    # Checks of the stage 6 output, 10 ns apart, from 140 ns after the tone starts
    variable first_check 140n
    variable check_step 10n
    variable checks 21
}

proc calibration::say {message} {
    puts stderr "cal: $message"
}

# Choose the run from the signoff environment
#
# A seeded run starts from the operating point at full supply and releases
# reset at 50 ns, 25 ns before a rising clock edge as in the nominal run.
# Nominal runs keep the supply ramp and release reset 1 us after it.
proc calibration::settings {environment} {
    set seeded [expr {[dict exists $environment SIGNOFF_SEED] && [dict get $environment SIGNOFF_SEED] ne ""}]
    if {$seeded} {
        set run [dict create t_ramp 0 t_release 50n]
    } else {
        set run [dict create t_ramp 100n t_release 1.1u]
    }
    dict set run carrier_dbm -200
    foreach name {t_ramp t_release carrier_dbm} {
        set key SIGNOFF_[string toupper $name]
        if {[dict exists $environment $key] && [dict get $environment $key] ne ""} {
            dict set run $name [dict get $environment $key]
        }
    }

    # Resolve the 900 MHz carrier with a 0.05 ns step
    set carrier [dict get $run carrier_dbm]
    if {![string is double -strict $carrier]} {
        measure::fail "carrier_dbm is '$carrier', not a number in dBm"
    }
    dict set run max_step [expr {$carrier > -200 ? "0.05n" : "0.5n"}]
    dict set run seeded $seeded
    return $run
}

# List the subcircuits that a netlist defines, through its includes
proc calibration::defined {path {depth 0}} {
    if {$depth > 4} {
        measure::fail "$path: includes nest more than four deep"
    }
    if {![file readable $path]} {
        measure::fail "cannot read the netlist $path"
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
            lappend names {*}[defined $file [expr {$depth + 1}]]
        }
    }
    return $names
}

# Pick the levels above the listed cells that the netlist lacks
#
# A listed pld_chain arrives extracted in the netlist, and a second
# definition from cells/ would then be simulated in its place.
proc calibration::levels {netlist} {
    variable root
    set have [defined $netlist]
    set wanted {}
    foreach level {pld_chain pld_core} {
        if {$level ni $have} {
            lappend wanted [file join $root cells $level.spice]
        }
    }
    return $wanted
}

# Copy the controller fixture with its compiled RTL linked into the run folder
# ngspice lowers the case of a path in sim_args, so the link keeps the path short and lower case.
proc calibration::controller {folder} {
    variable root
    set compiled [file join $root build pld_sar.vvp]
    if {![file exists $compiled]} {
        measure::fail "$compiled is missing; build it with make rtl"
    }
    set link [file join $folder pld_sar.vvp]
    file delete $link
    file link -symbolic $link $compiled

    set channel [open [file join $root benches pld_sar_rtl.spice] r]
    set text [read $channel]
    close $channel
    if {[string first {$ROOT/build/pld_sar.vvp} $text] < 0} {
        measure::fail "benches/pld_sar_rtl.spice no longer names \$ROOT/build/pld_sar.vvp"
    }
    set copy [file join $folder pld_sar_rtl.spice]
    set channel [open $copy w]
    puts -nonewline $channel [string map [list {$ROOT/build/pld_sar.vvp} ./pld_sar.vvp] $text]
    close $channel
    return $copy
}

# Write the control block
#
# The run pauses at each check and stops once the stage 6 output has
# crossed zero both ways since the tone started, which is all that the
# residual needs. A transient that ends short of its check has failed, and
# is never resumed, because resume would run it again from the start.
proc calibration::control {run} {
    variable nodes
    variable first_check
    variable check_step
    variable checks
    set lines [list \
        .control \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=8" \
        "save [join $nodes]" \
        "let check_time = tone_start + $first_check" \
        "stop when time > \$&check_time" \
        "tran 0.5n \$&t_stop 0 [dict get $run max_step]" \
        "let checks = 0" \
        "let crossed = 0" \
        "let aborted = 0" \
        "while checks lt $checks" \
        "  let checks = checks + 1" \
        "  let last = length(time) - 1" \
        "  let before = last - 1" \
        "  let high = (v(xcore.o6p) - v(xcore.o6n)) gt 0" \
        "  let change = high\[1,\$&last\] - high\[0,\$&before\]" \
        "  let toned = time\[1,\$&last\] gt tone_start" \
        "  let rises = vecmax(change * toned)" \
        "  let falls = vecmax(-change * toned)" \
        "  let crossed = rises gt 0.5 and falls gt 0.5" \
        "  let ended = time\[last\] ge t_stop - 1p" \
        "  let aborted = time\[last\] lt check_time" \
        "  if crossed or ended or aborted" \
        "    break" \
        "  end" \
        "  delete all" \
        "  let check_time = tone_start + $first_check + checks * $check_step" \
        "  stop when time > \$&check_time" \
        "  resume" \
        "end" \
        "echo \"cal check: \$&checks checks, crossed \$&crossed, aborted \$&aborted\"" \
        "wrdata cal.dat [join $nodes]" \
        "rusage time" \
        .endc]
    return [join $lines \n]
}

# Write the deck from the fixtures
proc calibration::deck {run folder header netlist} {
    variable root
    set lines [list "PukLogDetect calibration and residual offset" "" \
        ".include \"$header\"" \
        ".include \"$netlist\""]
    foreach level [levels $netlist] {
        lappend lines ".include \"$level\""
    }
    lappend lines ".include \"[controller $folder]\"" ""

    # Take the header's own parameters, so that none is defined twice
    set given {}
    set channel [open $header r]
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=} $line -> name]} {
            lappend given [string tolower $name]
        }
    }
    close $channel
    foreach name {t_ramp t_release carrier_dbm} {
        if {$name ni $given} {
            lappend lines ".param $name=[dict get $run $name]"
        }
    }

    lappend lines "" \
        ".include \"[file join $root benches detector_top.spice]\"" \
        ".include \"[file join $root benches cal_run.spice]\"" "" \
        [control $run] \
        .end
    set path [file join $folder cal.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Find the failures that ngspice reports only in its log
proc calibration::log_faults {path} {
    if {![file readable $path]} {
        return [list "no log $path"]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set faults {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such (vector|variable)|Warning from checkvalid|Transient op} $line]} {
            lappend faults [string trim $line]
        }
    }
    if {![regexp {cal check: \S+ checks, crossed \S+, aborted (\S+)} $text -> aborted]} {
        lappend faults "the run never reached its crossing checks"
    } elseif {$aborted != 0} {
        lappend faults "the transient ended before its check time"
    }
    return $faults
}

# Simulate, check the run and print the figures
proc calibration::main {environment} {
    foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![dict exists $environment $key] || [dict get $environment $key] eq ""} {
            measure::fail "$key is not set; run this bench through signoff"
        }
    }
    set folder [file normalize [dict get $environment SIGNOFF_DIR]]
    set header [file normalize [dict get $environment SIGNOFF_HEADER]]
    set netlist [file normalize [dict get $environment SIGNOFF_NETLIST]]
    set run [settings $environment]
    set origin [expr {[dict get $run t_ramp] eq "0" ? "from the operating point" : "after a [dict get $run t_ramp] supply ramp"}]
    say "[expr {[dict get $run seeded] ? "seeded" : "nominal"}] run $origin, reset release [dict get $run t_release],\
        carrier [dict get $run carrier_dbm] dBm, maximum step [dict get $run max_step]"

    set path [deck $run $folder $header $netlist]
    set data [file join $folder cal.dat]
    set log [file join $folder ngspice.log]
    file delete $data $log

    # Run in the run folder, where the deck writes its data
    say "simulating $path"
    cd $folder
    set start [clock milliseconds]
    set status [catch {exec stdbuf -oL ngspice -b $path >& $log} message options]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    say "ngspice ran for [format %.1f $seconds] s"
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            measure::fail "ngspice exited with [lindex $code 2]; see $log"
        }
        measure::fail "ngspice did not run: $message"
    }
    set faults [log_faults $log]
    if {[llength $faults] > 0} {
        measure::fail "ngspice: [join [lrange $faults 0 2] {; }]; see $log"
    }

    say "reading $data"
    figures $::settle $data
}

if {[catch {calibration::main [array get env]} message]} {
    calibration::say $message
    exit 1
}
