# Calibration bench controller tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pld_cal_controller_[pid]]
file delete -force $scratch
file mkdir $scratch

# Copy the bench into a tree of its own
# The reset test is a stand-in that prints counts read from the netlist, and the compiled RTL is empty.
set tree [file join $scratch tree]
foreach path {benches/cal.tcl benches/pld_sar_rtl.spice benches/pld_sar_gates.spice benches/detector_top.spice
    scripts/cal_figures.tcl scripts/measure.tcl scripts/verilog_netlist.tcl cells/pld_chain.spice
    cells/pld_core.spice cells/pld_top.spice rtl/pld_sar_routed.sv} {
    file mkdir [file join $tree [file dirname $path]]
    file copy [file join $project $path] [file join $tree $path]
}
file mkdir [file join $tree build] [file join $tree flow]
close [open [file join $tree build pld_sar.vvp] w]
file copy [file join $here cases pld_sar_reset_stub_tb.sv] [file join $tree rtl pld_sar_reset_tb.sv]

# Stand in for the flow
# It writes the stand-in netlist where the flow puts the routed one, or exits 1 when told to.
set channel [open [file join $tree flow run.tcl] w]
puts $channel {
if {$env(STUB_FLOW_EXIT) != 0} {
    puts "flow: stopped"
    exit 1
}
set results [file join [lindex $argv 0] results ihp-sg13g2 pld_sar base]
file mkdir $results
file copy -force $env(STUB_NETLIST) [file join $results 6_final.v]
puts "violations = 0"
}
close $channel

# Stand in for ngspice
set bin [file join $scratch bin]
file mkdir $bin
set channel [open [file join $bin ngspice] w]
puts $channel {#!/bin/sh
echo "cal check: 4 checks, crossed 1, aborted 0"
if [ -n "$STUB_DATA" ]; then cp "$STUB_DATA" cal.dat; fi
exit 0}
close $channel
file attributes [file join $bin ngspice] -permissions 0755

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set header [write_file header.spice ".temp 27\n.param vdd=1.2\n"]
set netlist [write_file cells.spice ".subckt pld_input rfin inp inn vcm short vdd vss\n.ends\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"]

# Build a calibration record with known answers
# Reset is released at 50 ns, DONE rises at 675 ns and the tone starts at 800 ns, with the nodes under prefix.
proc record {offset code {prefix ""}} {
    set pi 3.141592653589793
    set names [list time v(vdd) v(rst_n) v(done)]
    foreach node {t0 t1 t2 t3 t4 t5 t6} {
        lappend names v($prefix$node)
    }
    lappend names v(tone_amp)
    foreach node {inp inn o6p o6n} {
        lappend names v(${prefix}xcore.$node)
    }
    set lines [list " [join $names {  }]"]
    for {set step 0} {$step * 0.5e-9 <= 1.06e-6} {incr step} {
        set t [expr {$step * 0.5e-9}]
        set row [list $t 1.2 [expr {$t > 50e-9 ? 1.2 : 0.0}] [expr {$t > 675e-9 ? 1.2 : 0.0}]]
        for {set bit 0} {$bit < 7} {incr bit} {
            lappend row [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
        }
        set phase [expr {max(0.0, $t - 800e-9)}]
        set vin [expr {0.7e-3 * sin(2 * $pi * 4e6 * $phase)}]
        set late [expr {0.7e-3 * sin(2 * $pi * 4e6 * max(0.0, $phase - 1.5e-9))}]
        set vout [expr {0.5 * tanh(1000.0 * ($late + $offset) / 0.5)}]
        lappend row [expr {$t >= 800e-9 ? 3e-3 : 0.0}] [expr {0.95 + 0.5 * $vin}] [expr {0.95 - 0.5 * $vin}] \
            [expr {0.95 + 0.5 * $vout}] [expr {0.95 - 0.5 * $vout}]
        set fields {}
        foreach value $row {
            lappend fields [format %.8e $value]
        }
        lappend lines " [join $fields {  }]"
    }
    return [join $lines \n]\n
}

set plain [write_file plain.dat [record 0.15e-3 70]]
set nested [write_file nested.dat [record -0.12e-3 58 xtop.]]

proc read_text {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run the bench in a fresh run folder
proc run_bench {name settings} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set given [dict merge [dict create SIGNOFF_DIR $folder SIGNOFF_HEADER $::header SIGNOFF_NETLIST $::netlist \
        STUB_DATA $::plain STUB_FLOW_EXIT 0 STUB_NETLIST [file join $::here cases pld_sar_stub.v] \
        PATH $::bin:$::env(PATH)] $settings]
    set saved [dict create]
    dict for {key value} $given {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
        }
        set ::env($key) $value
    }
    set status [catch {exec tclsh [file join $::tree benches cal.tcl] 2>@1} output]
    dict for {key value} $given {
        unset ::env($key)
    }
    dict for {key value} $saved {
        set ::env($key) $value
    }

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [dict create status $status figures $figures output $output folder $folder \
        deck [read_text [file join $folder cal.sp]] detector [read_text [file join $folder detector_top.spice]]]
}

test cal-controller-unknown {a controller that is not known fails} -body {
    set result [run_bench unknown {SIGNOFF_CONTROLLER nokit}]
    list [dict get $result status] [regexp {controller is 'nokit', not one of rtl, gates, cells} [dict get $result output]]
} -result {1 1}

test cal-controller-header {a controller parameter is kept out of the simulated header} -body {
    set header [write_file controller_header.spice ".temp 27\n.param vdd=1.2\n.param controller=rtl\n"]
    set result [run_bench header [list SIGNOFF_CONTROLLER rtl SIGNOFF_HEADER $header]]
    set copy [read_text [file join [dict get $result folder] cal_header.spice]]
    list [dict get $result status] [regexp {cal_header\.spice} [dict get $result deck]] [regexp {controller} $copy] \
        [regexp {\.param vdd=1\.2} $copy] [format %.3f [dict get $result figures residual_offset_mv]]
} -result {0 1 0 1 0.150}

test cal-controller-gates {the routed netlist runs its reset test and replaces the RTL in the deck} -body {
    set result [run_bench gates {SIGNOFF_CONTROLLER gates}]
    set figures [dict get $result figures]
    set fixture [read_text [file join [dict get $result folder] pld_sar_gates.spice]]
    list [dict get $result status] [dict get $figures gates_unknown_outputs] [dict get $figures gates_reset_failures] \
        [format %.3f [dict get $figures residual_offset_mv]] [regexp {pld_sar_gates\.spice} [dict get $result deck]] \
        [regexp {sim_args=\["\./pld_sar_routed\.vvp"\]} $fixture] \
        [regexp -line {^xsar .* pld_sar_gates$} [dict get $result detector]] \
        [regexp {pld_sar_rtl} [dict get $result detector]] [regexp {violations} [dict get $result output]]
} -result {0 2 3 0.150 1 1 1 0 0}

test cal-controller-gates-flow-fails {a flow that fails stops the gate-level run} -body {
    set result [run_bench gates_flow {SIGNOFF_CONTROLLER gates STUB_FLOW_EXIT 1}]
    list [dict get $result status] [regexp {flow/run.tcl failed} [dict get $result output]] \
        [dict size [dict get $result figures]]
} -result {1 1 0}

test cal-controller-gates-twice {a reset test that prints its count twice fails} -body {
    set original [read_text [file join $tree rtl pld_sar_reset_tb.sv]]
    set channel [open [file join $tree rtl pld_sar_reset_tb.sv] w]
    puts -nonewline $channel [string map {"`ifdef TWICE" "`ifdef DUT"} $original]
    close $channel
    set result [run_bench gates_twice {SIGNOFF_CONTROLLER gates}]
    set channel [open [file join $tree rtl pld_sar_reset_tb.sv] w]
    puts -nonewline $channel $original
    close $channel
    list [dict get $result status] [regexp {printed 'unknown_outputs = N' 2 times} [dict get $result output]] \
        [dict exists [dict get $result figures] gates_unknown_outputs]
} -result {1 1 0}

test cal-controller-cells {pld_top replaces the core and the controller, and its nodes are read one level down} -body {
    set result [run_bench cells [list SIGNOFF_CONTROLLER cells STUB_DATA $nested]]
    set figures [dict get $result figures]
    set converted [read_text [file join [dict get $result folder] pld_sar_cells.spice]]
    list [dict get $result status] [dict get $figures code] [format %.3f [dict get $figures residual_offset_mv]] \
        [regexp -line {^xtop rfin vout ibias clk rst_n done vdd vss pld_top$} [dict get $result detector]] \
        [regexp -line {^x(core|sar) } [dict get $result detector]] \
        [regexp {save .*v\(xtop\.xcore\.o6p\)} [dict get $result deck]] [regexp {cells/pld_top\.spice} [dict get $result deck]] \
        [regexp -line {^\.subckt pld_sar_cells clk rst_n cmp trim_0 .* trim_6 half short clkc done vdd vss$} $converted] \
        [regexp {\.subckt sg13g2_inv_1 } $converted] [regexp {\.subckt sg13g2_buf_1 } $converted]
} -result {0 58 -0.120 1 0 1 1 1 0 1}

test cal-controller-cells-columns {a record without the nested columns fails} -body {
    set result [run_bench cells_columns {SIGNOFF_CONTROLLER cells}]
    list [dict get $result status] [regexp {has no column v\(xtop\.t0\)} [dict get $result output]]
} -result {1 1}

test cal-controller-changed-fixture {a whole-detector fixture without its controller line fails} -body {
    set path [file join $tree benches detector_top.spice]
    set original [read_text $path]
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^xsar .*$} $original {}]
    close $channel
    set result [run_bench changed {SIGNOFF_CONTROLLER gates}]
    set channel [open $path w]
    puts -nonewline $channel $original
    close $channel
    list [dict get $result status] [regexp {no longer holds the line 'xsar } [dict get $result output]]
} -result {1 1}

cleanupTests
file delete -force $scratch
