# Calibration bench tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pld_cal_bench_[pid]]
file delete -force $scratch
file mkdir $scratch

# Copy the bench into a tree of its own
# The tree gets an empty compiled controller, so the tests need no build.
set tree [file join $scratch tree]
foreach path {benches/cal.tcl benches/pld_sar_rtl.spice scripts/cal_figures.tcl scripts/measure.tcl
    cells/pld_chain.spice cells/pld_core.spice} {
    file mkdir [file join $tree [file dirname $path]]
    file copy [file join $project $path] [file join $tree $path]
}
file mkdir [file join $tree build]
close [open [file join $tree build pld_sar.vvp] w]

# Stand in for ngspice
# It prints the log and copies the data that a test names, and exits with the code it is given.
set bin [file join $scratch bin]
file mkdir $bin
set channel [open [file join $bin ngspice] w]
puts $channel {#!/bin/sh
if [ -n "$STUB_LOG" ]; then cat "$STUB_LOG"; fi
if [ -n "$STUB_DATA" ]; then cp "$STUB_DATA" cal.dat; fi
exit "${STUB_EXIT:-0}"}
close $channel
file attributes [file join $bin ngspice] -permissions 0755

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set good_log [write_file good.log "Initial Transient Solution\ncal check: 4 checks, crossed 1, aborted 0\nTotal analysis time (seconds) = 30.1\n"]
set header [write_file header.spice ".temp 27\n.param vdd=1.2\n"]
set carrier_header [write_file carrier_header.spice ".temp 27\n.param vdd=1.2\n.param carrier_dbm=-40.0\n"]
set netlist [write_file cells.spice ".subckt pld_input rfin inp inn vcm short vdd vss\n.ends\n"]
set chain_netlist [write_file chain_cells.spice ".subckt pld_input rfin inp inn vcm short vdd vss\n.ends\n.include \"chain.spice\"\n"]
write_file chain.spice ".SUBCKT pld_chain inp inn\n.ends\n"

# Build a calibration record with known answers
#
# Reset is released at 50 ns and DONE rises at 675 ns. The tone starts at
# 800 ns and the record ends after both crossings, as a stopped run does.
proc record {offset code {stop 1.06e-6} {swing_mv 1.4}} {
    set pi 3.141592653589793
    set lines [list " time  v(vdd)  v(rst_n)  v(done)  v(t0)  v(t1)  v(t2)  v(t3)  v(t4)  v(t5)  v(t6)  v(tone_amp)  v(xcore.inp)  v(xcore.inn)  v(xcore.o6p)  v(xcore.o6n)"]
    for {set step 0} {$step * 0.5e-9 <= $stop + 1e-15} {incr step} {
        set t [expr {$step * 0.5e-9}]
        set reset [expr {$t > 50e-9 ? 1.2 : 0.0}]
        set done [expr {$t > 675e-9 ? 1.2 : 0.0}]
        set bits {}
        for {set bit 0} {$bit < 7} {incr bit} {
            lappend bits [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
        }
        set tone [expr {$t >= 800e-9 ? 3e-3 : 0.0}]
        set phase [expr {max(0.0, $t - 800e-9)}]
        set vin [expr {0.5e-3 * $swing_mv * sin(2 * $pi * 4e6 * $phase)}]
        set late [expr {0.5e-3 * $swing_mv * sin(2 * $pi * 4e6 * max(0.0, $phase - 1.5e-9))}]
        set vout [expr {0.5 * tanh(1000.0 * ($late + $offset) / 0.5)}]
        set row [list $t 1.2 $reset $done {*}$bits $tone [expr {0.95 + 0.5 * $vin}] [expr {0.95 - 0.5 * $vin}] \
            [expr {0.95 + 0.5 * $vout}] [expr {0.95 - 0.5 * $vout}]]
        set fields {}
        foreach value $row {
            lappend fields [format %.8e $value]
        }
        lappend lines " [join $fields {  }]"
    }
    return [join $lines \n]\n
}

# Run the bench in a fresh run folder
proc run_bench {name settings {stale ""}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    if {$stale ne ""} {
        file copy $stale [file join $folder cal.dat]
    }
    set saved [array get ::env]
    foreach key [concat [array names ::env SIGNOFF_*] [array names ::env STUB_*]] {
        unset ::env($key)
    }
    set ::env(PATH) $::bin:$::env(PATH)
    set given [dict merge [dict create SIGNOFF_DIR $folder SIGNOFF_HEADER $::header SIGNOFF_NETLIST $::netlist \
        STUB_LOG $::good_log] $settings]
    dict for {key value} $given {
        if {$value ne "unset"} {
            set ::env($key) $value
        }
    }
    set status [catch {exec tclsh [file join $::tree benches cal.tcl] 2>@1} output]

    # Restore the environment
    foreach key [array names ::env] {
        if {![dict exists $saved $key]} {
            unset ::env($key)
        }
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
    set deck ""
    if {[file exists [file join $folder cal.sp]]} {
        set channel [open [file join $folder cal.sp] r]
        set deck [read $channel]
        close $channel
    }
    return [dict create status $status figures $figures output $output deck $deck]
}

set positive [write_file positive.dat [record 0.15e-3 70]]
set negative [write_file negative.dat [record -0.12e-3 58]]

test cal-bench-nominal {a nominal run keeps the ramp and reads a positive residual} -body {
    set result [run_bench nominal [list STUB_DATA $positive]]
    set figures [dict get $result figures]
    set deck [dict get $result deck]
    list [dict get $result status] [format %.3f [dict get $figures done_us]] [dict get $figures code] \
        [format %.3f [dict get $figures residual_offset_mv]] [format %.3f [dict get $figures residual_offset_abs_mv]] \
        [regexp {\.param t_ramp=100n\n} $deck] [regexp {\.param t_release=1\.1u\n} $deck] \
        [regexp {tran 0\.5n \$&t_stop 0 0\.5n} $deck] [regexp {cells/pld_chain\.spice} $deck] [regexp {cells/pld_core\.spice} $deck]
} -result {0 0.625 70 0.150 0.150 1 1 1 1 1}

test cal-bench-seeded {a seeded run starts from the operating point and keeps a negative sign} -body {
    set result [run_bench seeded [list STUB_DATA $negative SIGNOFF_SEED 3]]
    set figures [dict get $result figures]
    set deck [dict get $result deck]
    list [dict get $result status] [dict get $figures code] [format %.3f [dict get $figures residual_offset_mv]] \
        [format %.3f [dict get $figures residual_offset_abs_mv]] \
        [regexp {\.param t_ramp=0\n} $deck] [regexp {\.param t_release=50n\n} $deck]
} -result {0 58 -0.120 0.120 1 1}

test cal-bench-carrier {a carrier run takes the 0.05 ns step and the header's carrier level alone} -body {
    set result [run_bench carrier [list STUB_DATA $positive SIGNOFF_CARRIER_DBM -40.0 SIGNOFF_HEADER $carrier_header]]
    set deck [dict get $result deck]
    list [dict get $result status] [regexp {tran 0\.5n \$&t_stop 0 0\.05n} $deck] [regexp {carrier_dbm} $deck] \
        [regexp {\.param t_ramp=100n\n} $deck]
} -result {0 1 0 1}

test cal-bench-ramp-release {an early release from the row reaches the deck} -body {
    set result [run_bench ramp [list STUB_DATA $positive SIGNOFF_T_RELEASE 100n]]
    list [dict get $result status] [regexp {\.param t_release=100n\n} [dict get $result deck]]
} -result {0 1}

test cal-bench-listed-chain {a chain defined in the netlist is not included again} -body {
    set result [run_bench listed [list STUB_DATA $positive SIGNOFF_NETLIST $chain_netlist]]
    set deck [dict get $result deck]
    list [dict get $result status] [regexp {cells/pld_chain\.spice} $deck] [regexp {cells/pld_core\.spice} $deck]
} -result {0 0 1}

test cal-bench-ngspice-fails {a simulation that exits non-zero fails the bench} -body {
    set result [run_bench exit [list STUB_DATA $positive STUB_EXIT 1]]
    list [dict get $result status] [regexp {ngspice exited with 1} [dict get $result output]] [dict size [dict get $result figures]]
} -result {1 1 0}

test cal-bench-log-error {an error in the log fails the bench although ngspice exits 0} -body {
    set log [write_file timestep.log "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06\ncal check: 4 checks, crossed 1, aborted 0\n"]
    set result [run_bench timestep [list STUB_DATA $positive STUB_LOG $log]]
    list [dict get $result status] [regexp {Timestep too small} [dict get $result output]] [dict size [dict get $result figures]]
} -result {1 1 0}

test cal-bench-operating-point {a transient operating point fails the bench} -body {
    set log [write_file top.log "Note: Transient op started\nNote: Transient op finished successfully\ncal check: 4 checks, crossed 1, aborted 0\n"]
    lindex [dict get [run_bench top [list STUB_DATA $positive STUB_LOG $log]] status]
} -result 1

test cal-bench-aborted {a transient that ended before its check fails the bench} -body {
    set log [write_file aborted.log "Initial Transient Solution\ncal check: 1 checks, crossed 1, aborted 1\n"]
    set result [run_bench aborted [list STUB_DATA $positive STUB_LOG $log]]
    list [dict get $result status] [regexp {ended before its check} [dict get $result output]]
} -result {1 1}

test cal-bench-no-check {a log that never reached the crossing checks fails the bench} -body {
    set log [write_file short.log "Initial Transient Solution\n"]
    dict get [run_bench nocheck [list STUB_DATA $positive STUB_LOG $log]] status
} -result 1

test cal-bench-missing-crossing {a record that stops before the falling crossing fails the bench} -body {
    set early [write_file early.dat [record -0.12e-3 58 0.90e-6]]
    set result [run_bench early [list STUB_DATA $early]]
    list [dict get $result status] [regexp {no fall crossing} [dict get $result output]] [dict size [dict get $result figures]]
} -result {1 1 0}

test cal-bench-small-tone {a tone under 0.5 mV at the chain input fails the bench} -body {
    set small [write_file small.dat [record 0.15e-3 70 1.06e-6 0.8]]
    set result [run_bench small [list STUB_DATA $small]]
    list [dict get $result status] [regexp {under 0.5 mV} [dict get $result output]]
} -result {1 1}

test cal-bench-no-data {a run that writes no data fails, whatever an earlier run left} -body {
    set result [run_bench stale {} $positive]
    list [dict get $result status] [regexp {cannot read} [dict get $result output]]
} -result {1 1}

test cal-bench-outside-signoff {the bench refuses to run without its netlist} -body {
    set result [run_bench alone [list STUB_DATA $positive SIGNOFF_NETLIST unset]]
    list [dict get $result status] [regexp {SIGNOFF_NETLIST is not set} [dict get $result output]]
} -result {1 1}

cleanupTests
file delete -force $scratch
