# pld_sar flow and sign-off timing

namespace eval flow {
    variable flow_dir [file dirname [file normalize [info script]]]
    variable project [file dirname $flow_dir]
    variable outputs {trim[0] trim[1] trim[2] trim[3] trim[4] trim[5] trim[6] half short clkc done}
    variable number {-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
}

proc flow::say {message} {
    puts "flow: $message"
    flush stdout
}

proc flow::fail {message} {
    return -code error -errorcode {FLOW} "flow: $message"
}

proc flow::read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run a command into a log, printing the lines that match a pattern
proc flow::run_logged {command log pattern} {
    set output [open $log w]
    set pipe [open |[concat $command [list 2>@1]] r]
    while {[gets $pipe line] >= 0} {
        puts $output $line
        if {$pattern ne "" && [regexp $pattern $line -> step]} {
            say $step
        }
    }
    close $output
    if {[catch {close $pipe} message]} {
        fail "[lindex $command 0] failed: $message; see $log"
    }
}

# Count detailed-route DRC violations from the route log and its report
# The log's last count and the report's entries should agree, and the larger is taken if they do not.
proc flow::route_violations {log report} {
    set counts [regexp -all -inline {Number of violations = (\d+)\.} $log]
    if {[llength $counts] == 0} {
        fail "the route log reports no violation count"
    }
    set marked [regexp -all -line {^\s*violation type:} $report]
    return [expr {max([lindex $counts end], $marked)}]
}

# Read one corner's timing session
proc flow::corner_timing {text corner} {
    variable outputs
    variable number
    if {![regexp -line "^$corner timing done\$" $text]} {
        fail "the $corner timing run stopped early"
    }
    set result [dict create]

    # Read the worst slacks
    foreach kind {max min} {
        if {![regexp -line "^worst slack $kind (\\S+)\$" $text -> value]} {
            fail "$corner: no worst $kind slack"
        }
        if {![regexp "^$number\$" $value]} {
            fail "$corner: worst $kind slack is '$value'"
        }
        dict set result $kind $value
    }

    # Require a timed path to every output, clkc included
    foreach port $outputs {
        set pattern "^port [string map {\[ \\\[ \] \\\]} $port] (\\S+) (\\S+)\$"
        if {![regexp -line $pattern $text -> max min]} {
            fail "$corner: no slack reported for output $port"
        }
        if {![regexp "^$number\$" $max] || ![regexp "^$number\$" $min]} {
            fail "$corner: output $port is not timed (setup $max, hold $min)"
        }
    }

    # Refuse unclocked or unconstrained paths
    if {![regexp {setup check begins\n(.*)setup check ends} $text -> warnings]} {
        fail "$corner: the constraint check did not run"
    }
    if {[string trim $warnings] ne ""} {
        fail "$corner: [string trim $warnings]"
    }

    # Count slew, load and fanout violations
    if {![regexp {drive check begins\n(.*)drive check ends} $text -> drive]} {
        fail "$corner: the drive limit check did not run"
    }
    dict set result drives [regexp -all {\(VIOLATED\)} $drive]

    # Count antenna violations on the routed design
    if {![regexp {Found (\d+) net violations} $text -> nets]} {
        fail "$corner: no antenna count"
    }
    dict set result antennas $nets
    return $result
}

# Count the kit deck's DRC errors from its log and its report
proc flow::drc_errors {log report} {
    if {![regexp {Number of DRC errors: (\d+)} $log -> errors]} {
        fail "the DRC log gives no error count"
    }
    if {![regexp {<report-database>} $report]} {
        fail "the DRC report is not a report database"
    }
    return [expr {max($errors, [regexp -all {<item>} $report])}]
}

# Write one corner's timing session
proc flow::timing_script {corner library results} {
    variable flow_dir
    return [join [list \
        "read_db [file join $results 6_final.odb]" \
        "read_liberty $library" \
        "read_sdc [file join $flow_dir pld_sar.sdc]" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef [file join $results 6_final.spef]" \
        "set_timing_derate -early 0.95" \
        "set_timing_derate -late 1.05" \
        "report_worst_slack -max -digits 4" \
        "report_worst_slack -min -digits 4" \
        "report_checks -path_delay max -format full_clock_expanded -group_path_count 2" \
        "report_checks -path_delay min -format full_clock_expanded -group_path_count 2" \
        "foreach port \[get_ports -filter \"direction == output\"\] {" \
        "    puts \"port \[get_full_name \$port\] \[get_property \$port slack_max\] \[get_property \$port slack_min\]\"" \
        "}" \
        "puts \"drive check begins\"" \
        "report_check_types -max_slew -max_capacitance -max_fanout -violators" \
        "puts \"drive check ends\"" \
        "puts \"setup check begins\"" \
        "check_setup -verbose" \
        "puts \"setup check ends\"" \
        "check_antennas" \
        "puts \"$corner timing done\""] \n]
}

proc flow::main {arguments} {
    global env
    variable flow_dir
    variable project

    # Check the arguments and tools
    if {[llength $arguments] != 1} {
        fail "usage: tclsh flow/run.tcl OUTDIR"
    }
    if {![info exists env(FLOW_HOME)] || ![file readable [file join $env(FLOW_HOME) Makefile]]} {
        fail "FLOW_HOME does not name an OpenROAD flow"
    }
    set flow_home [file normalize $env(FLOW_HOME)]
    set out [file normalize [lindex $arguments 0]]
    if {$out eq $flow_home || [string first $flow_home/ $out/] == 0} {
        fail "$out lies in the OpenROAD flow"
    }
    if {[string first $project/ $out/] == 0 && [string first $project/build/ $out/] != 0} {
        fail "$out lies in the project's sources; give a folder under build/ or outside"
    }
    set openroad [expr {[info exists env(OPENROAD_EXE)] ? $env(OPENROAD_EXE) : [auto_execok openroad]}]
    set klayout [auto_execok klayout]
    foreach {tool path} [list openroad $openroad klayout $klayout make [auto_execok make]] {
        if {$path eq ""} {
            fail "$tool is not on the PATH"
        }
    }
    set cores [expr {[info exists env(NUM_CORES)] && $env(NUM_CORES) ne "" ? $env(NUM_CORES) : 2}]

    # Start from an empty work folder
    # The flow's make would otherwise take results from an earlier run as up to date.
    file mkdir $out
    foreach folder {logs objects reports results} {
        file delete -force [file join $out $folder]
    }
    set platform_dir [file join $flow_home platforms ihp-sg13g2]
    set results [file join $out results ihp-sg13g2 pld_sar base]
    set reports [file join $out reports ihp-sg13g2 pld_sar base]
    set logs [file join $out logs ihp-sg13g2 pld_sar base]

    # Run the flow to the routed design
    say "running the OpenROAD flow into $out on $cores cores"
    cd $out
    set start [clock milliseconds]
    run_logged [list make -f [file join $flow_home Makefile] DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$out NUM_CORES=$cores all] [file join $out flow.log] {^Running \S+, stage (\S+)}
    say "flow finished in [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    foreach name {6_final.odb 6_final.v 6_final.spef 6_final.gds} {
        if {![file exists [file join $results $name]]} {
            fail "the flow wrote no $name"
        }
    }

    set route [route_violations [read_file [file join $logs 5_2_route.log]] \
        [read_file [file join $reports 5_route_drc.rpt]]]
    say "detailed route: $route DRC violations"

    # Time each corner alone on the routed parasitics
    set timing [dict create]
    foreach {corner library} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
        set script [file join $out timing_$corner.tcl]
        set channel [open $script w]
        puts $channel [timing_script $corner [file join $platform_dir lib $library] $results]
        close $channel
        say "timing the $corner corner"
        set log [file join $out timing_$corner.log]
        run_logged [list $openroad -exit -no_init -threads 1 $script] $log ""
        if {[catch {corner_timing [read_file $log] $corner} figures]} {
            fail "$figures; see $log"
        }
        dict set timing $corner $figures
        say "$corner: setup [dict get $figures max] ns, hold [dict get $figures min] ns,\
            [dict get $figures drives] slew, load or fanout violations, [dict get $figures antennas] antenna nets"
    }

    # Check the layout with the kit's deck
    # Global density rules are left out because fill belongs to the chip that contains the macro.
    say "checking the layout with the kit's DRC deck, density rules left out"
    set drc_log [file join $out drc.log]
    set drc_report [file join $out drc.lyrdb]
    file delete $drc_log $drc_report
    run_logged [list {*}$klayout -b -r [file join $platform_dir drc sg13g2_minimal.lydrc] \
        -rd in_gds=[file join $results 6_final.gds] -rd report_file=$drc_report \
        -rd densityRules=false -rd threads=1] $drc_log ""
    set drc [drc_errors [read_file $drc_log] [read_file $drc_report]]
    say "kit DRC: $drc errors"

    # Print the figures
    set violations [expr {$route + $drc}]
    foreach corner {slow fast} {
        incr violations [dict get $timing $corner drives]
    }
    incr violations [expr {max([dict get $timing slow antennas], [dict get $timing fast antennas])}]
    puts "violations = $violations"
    puts "setup_slack_ns = [dict get $timing slow max]"
    puts "hold_slack_ns = [dict get $timing fast min]"
}

# Run as a script unless sourced
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {flow::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
