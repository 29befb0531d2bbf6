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

    # Controllers: the RTL or the routed netlist in Icarus, or the routed netlist in kit cells inside pld_top
    variable controllers {rtl gates cells}
    variable sar_ports {clk rst_n cmp trim[0] trim[1] trim[2] trim[3] trim[4] trim[5] trim[6] half short clkc done}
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
    dict set run controller rtl
    foreach name {t_ramp t_release carrier_dbm controller} {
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

    variable controllers
    if {[dict get $run controller] ni $controllers} {
        measure::fail "controller is '[dict get $run controller]', not one of [join $controllers {, }]"
    }
    return $run
}

# Name the simulated nodes behind each recorded one
# Inside pld_top the core and the trim lines sit one level down, and
# the data file is written with the recorded names, so that the figures
# read the same columns.
proc calibration::probes {run} {
    variable nodes
    set probes [dict create]
    foreach node $nodes {
        set probe $node
        if {[dict get $run controller] eq "cells"} {
            if {[regexp {^v\(xcore\.(.*)\)$} $node -> inner]} {
                set probe "v(xtop.xcore.$inner)"
            } elseif {[regexp {^v\((t[0-6])\)$} $node -> line]} {
                set probe "v(xtop.$line)"
            }
        }
        dict set probes $node $probe
    }
    return $probes
}

# Pick the levels above the listed cells that the netlist lacks
#
# A listed pld_chain arrives extracted in the netlist, and a second
# definition from cells/ would then be simulated in its place.
proc calibration::levels {netlist} {
    variable root
    set have [measure::subcircuits $netlist]
    set wanted {}
    foreach level {pld_chain pld_core} {
        if {$level ni $have} {
            lappend wanted [file join $root cells $level.spice]
        }
    }
    return $wanted
}

# Copy a controller fixture that runs a compiled module from the run folder
# ngspice lowers the case of a path in sim_args, so the copy names the module by a short lower-case path.
proc calibration::fixture {folder name compiled} {
    variable root
    set module [file tail $compiled]
    set channel [open [file join $root benches $name.spice] r]
    set text [read $channel]
    close $channel
    if {[string first "\$ROOT/build/$module" $text] < 0} {
        measure::fail "benches/$name.spice no longer names \$ROOT/build/$module"
    }
    set copy [file join $folder $name.spice]
    set channel [open $copy w]
    puts -nonewline $channel [string map [list "\$ROOT/build/$module" ./$module] $text]
    close $channel
    return $copy
}

# Link the compiled RTL into the run folder
proc calibration::rtl_controller {folder} {
    variable root
    set compiled [file join $root build pld_sar.vvp]
    if {![file exists $compiled]} {
        measure::fail "$compiled is missing; build it with make rtl"
    }
    set link [file join $folder pld_sar.vvp]
    file delete $link
    file link -symbolic $link $compiled
    return [fixture $folder pld_sar_rtl $link]
}

# Run the flow into the run folder and return the routed netlist
proc calibration::routed {folder} {
    variable root
    set out [file join $folder flow]
    set log [file join $folder flow.log]
    say "running flow/run.tcl into $out"
    if {[catch {exec [info nameofexecutable] [file join $root flow run.tcl] $out >& $log}]} {
        measure::fail "flow/run.tcl failed; see $log"
    }
    set netlist [file join $out results ihp-sg13g2 pld_sar base 6_final.v]
    if {![file readable $netlist]} {
        measure::fail "the flow left no routed netlist $netlist"
    }
    return $netlist
}

proc calibration::kit_file {args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        measure::fail "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell {*}$args]
    if {![file readable $path]} {
        measure::fail "cannot read the kit's $path"
    }
    return $path
}

# Compile with Icarus, keeping its messages in a log
# The kit's cell models draw a 'sorry' for each edge-sensitive specify path, which Icarus leaves out with the delays.
proc calibration::icarus {compiled top sources {defines {}}} {
    set log [file rootname $compiled].log
    file delete $compiled
    if {[catch {exec iverilog -g2012 {*}$defines -s $top -o $compiled {*}$sources >& $log}]} {
        measure::fail "iverilog failed on $top; see $log"
    }
}

# Read a count that a testbench printed exactly once
proc calibration::count {text name source} {
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $values] != 2} {
        measure::fail "$source printed '$name = N' [expr {[llength $values] / 2}] times, not once"
    }
    set value [lindex $values 1]
    if {![string is digit -strict $value]} {
        measure::fail "$source printed '$name = $value', not a count"
    }
    return [scan $value %d]
}

# Route the controller, compile it under its wrapper and run the reset test on that build
proc calibration::gates_controller {folder} {
    set compiled [reset_test $folder [routed $folder]]
    return [fixture $folder pld_sar_gates $compiled]
}

# Compile the routed netlist under its wrapper, run the Icarus reset test on it and print its figures
# The gate-level run and pld_top both hold this netlist, so both print the reset test's figures.
proc calibration::reset_test {folder netlist} {
    variable root
    set sources [list [file join $root rtl pld_sar_routed.sv] $netlist \
        [kit_file verilog sg13g2_stdcell.v] [kit_file verilog sg13g2_udp.v]]
    set compiled [file join $folder pld_sar_routed.vvp]
    say "compiling the routed controller into $compiled"
    icarus $compiled pld_sar_routed $sources

    set bench [file join $root rtl pld_sar_reset_tb.sv]
    if {![file readable $bench]} {
        measure::fail "cannot read the reset test $bench"
    }
    say "running the reset test on the routed controller"
    set test [file join $folder pld_sar_reset_tb.vvp]
    icarus $test pld_sar_reset_tb [linsert $sources 0 $bench] [list -DDUT=pld_sar_routed]
    set log [file join $folder pld_sar_reset_tb.run.log]
    if {[catch {exec vvp -n $test >& $log}]} {
        measure::fail "vvp failed on the reset test; see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp {\$finish called} $text]} {
        measure::fail "the reset test did not reach its \$finish; see $log"
    }
    set unknown [count $text unknown_outputs "the reset test"]
    set failures [count $text failures "the reset test"]
    say "reset test: $unknown unknown outputs, $failures failures"
    measure::figure gates_unknown_outputs $unknown %d
    measure::figure gates_reset_failures $failures %d
    return $compiled
}

# Route the controller and convert it into kit cells for pld_top
proc calibration::cells_controller {folder netlist} {
    variable root
    variable sar_ports
    source [file join $root scripts verilog_netlist.tcl]
    set routed [routed $folder]
    reset_test $folder $routed
    say "converting $routed into kit cells"
    set cells [netlist::kit_cells [kit_file spice sg13g2_stdcell.spice]]
    set outputs [netlist::kit_outputs [kit_file verilog sg13g2_stdcell.v]]
    set design [netlist::parse [netlist::read_text $routed]]
    set text [netlist::convert $design $cells $outputs pld_sar_cells $sar_ports {VDD vdd VSS vss} [measure::subcircuits $netlist]]
    set path [file join $folder pld_sar_cells.spice]
    set channel [open $path w]
    puts -nonewline $channel "* pld_sar_cells, generated by scripts/verilog_netlist.tcl from the routed netlist\n\n$text"
    close $channel
    return [list $path [file join $root cells pld_top.spice]]
}

# Write the whole-detector fixture for the chosen controller
# The RTL run takes the fixture as it is. The others swap its controller line, or both the core and
# controller lines for pld_top, and refuse a fixture whose lines have changed.
proc calibration::detector {run folder} {
    variable root
    set path [file join $root benches detector_top.spice]
    set controller [dict get $run controller]
    if {$controller eq "rtl"} {
        return $path
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set core "xcore rfin vout ibias t0 t1 t2 t3 t4 t5 t6 half short clkc cmp vdd vss pld_core"
    set sar "xsar clk rst_n cmp t0 t1 t2 t3 t4 t5 t6 half short clkc done vdd vss pld_sar_rtl"
    foreach line [list $core $sar] {
        if {[regexp -all -line "^[string map {. \\.} $line]\$" $text] != 1} {
            measure::fail "benches/detector_top.spice no longer holds the line '$line' once"
        }
    }
    if {$controller eq "gates"} {
        set text [string map [list $sar [string map {pld_sar_rtl pld_sar_gates} $sar]] $text]
    } else {
        set text [string map [list "$core\n$sar" "xtop rfin vout ibias clk rst_n done vdd vss pld_top"] $text]
        if {[string first pld_top $text] < 0} {
            measure::fail "benches/detector_top.spice no longer has its core and controller lines together"
        }
    }
    set copy [file join $folder detector_top.spice]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    return $copy
}

# Copy the header without parameters that name a controller
# A string parameter such as controller=gates would stop ngspice as an undefined name.
proc calibration::header {folder header} {
    set channel [open $header r]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $lines {^\s*\.param\s+controller\s*=}]
    if {[llength $kept] == [llength $lines]} {
        return $header
    }
    set copy [file join $folder cal_header.spice]
    set channel [open $copy w]
    puts -nonewline $channel [join $kept \n]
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
    variable first_check
    variable check_step
    variable checks
    set probes [probes $run]
    set stage6 "[dict get $probes v(xcore.o6p)] - [dict get $probes v(xcore.o6n)]"
    set lines [list \
        .control \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=8" \
        "save [join [dict values $probes]]" \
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
        "  let high = ($stage6) gt 0" \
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
        "wrdata cal.dat [join [dict values $probes]]" \
        "rusage time" \
        .endc]
    return [join $lines \n]
}

# Write the deck from the fixtures
proc calibration::deck {run folder header netlist} {
    variable root
    switch -- [dict get $run controller] {
        rtl {set controller [list [rtl_controller $folder]]}
        gates {set controller [list [gates_controller $folder]]}
        cells {set controller [cells_controller $folder $netlist]}
    }
    set lines [list "PukLogDetect calibration and residual offset" "" \
        ".include \"[calibration::header $folder $header]\"" \
        ".include \"$netlist\""]
    foreach level [levels $netlist] {
        lappend lines ".include \"$level\""
    }
    foreach path $controller {
        lappend lines ".include \"$path\""
    }
    lappend lines ""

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
        ".include \"[detector $run $folder]\"" \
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
    set faults [measure::ngspice_faults $text]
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
        carrier [dict get $run carrier_dbm] dBm, maximum step [dict get $run max_step], controller [dict get $run controller]"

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

    if {[dict get $run controller] eq "cells"} {
        recorded $run $data
    }
    say "reading $data"
    figures $::settle $data
}

# Give the data columns their recorded names
proc calibration::recorded {run data} {
    if {![file readable $data]} {
        measure::fail "cannot read $data"
    }
    set channel [open $data r]
    set text [read $channel]
    close $channel
    set end [string first \n $text]
    set names [regexp -all -inline {\S+} [string range $text 0 $end]]
    dict for {node probe} [probes $run] {
        set index [lsearch -exact $names $probe]
        if {$index < 0} {
            measure::fail "$data has no column $probe"
        }
        lset names $index $node
    }
    set channel [open $data w]
    puts -nonewline $channel " [join $names {  }][string range $text $end end]"
    close $channel
}

if {[catch {calibration::main [array get env]} message]} {
    calibration::say $message
    exit 1
}
