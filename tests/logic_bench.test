# Logic bench tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pld_logic_bench_[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $project benches logic.tcl]

# Copy the bench and the sources into a tree of their own
proc make_tree {name} {
    set tree [file join $::scratch $name]
    foreach path {benches/logic.tcl rtl/pld_sar.sv rtl/pld_model.sv rtl/pld_logic_tb.sv rtl/pld_sar_reset_tb.sv} {
        file mkdir [file join $tree [file dirname $path]]
        file copy [file join $::project $path] [file join $tree $path]
    }
    return $tree
}

# Run the bench from a tree, as signoff does from the project root
proc run_bench {tree {folder run}} {
    puts "logic bench: running in $tree"
    set saved [pwd]
    cd $tree
    set had [info exists ::env(SIGNOFF_DIR)]
    if {$had} {
        set old $::env(SIGNOFF_DIR)
    }
    if {$folder eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) [file join $tree $folder]
    }
    set status [catch {exec tclsh benches/logic.tcl 2>@1} output]
    if {$had} {
        set ::env(SIGNOFF_DIR) $old
    } else {
        unset -nocomplain ::env(SIGNOFF_DIR)
    }
    cd $saved
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create status $status figures $figures output $output]
}

# Apply a deliberate test bug from tests/cases to a tree
proc plant {tree patch} {
    exec patch -s -p1 -d $tree -i [file join $::here cases $patch]
}

test logic-figure-count {a figure printed once is read as a count} -body {
    list [logic_bench::figure "start\nfailures = 3\ndone" failures test] \
        [logic_bench::figure "unknown_outputs = 0\nfailures = 12" unknown_outputs test]
} -result {3 0}

test logic-figure-missing {a missing figure line fails} -body {
    logic_bench::figure "failures = 0\n" unknown_outputs test
} -returnCodes error -result {logic: test printed no 'unknown_outputs = N' line}

test logic-figure-garbled {a figure that is not a count fails} -body {
    list [catch {logic_bench::figure "failures = 2x" failures test}] \
        [catch {logic_bench::figure "failures = -1" failures test}] \
        [catch {logic_bench::figure "failures = " failures test}]
} -result {1 1 1}

test logic-figure-twice {a figure printed twice fails} -body {
    logic_bench::figure "failures = 0\nfailures = 1" failures test
} -returnCodes error -result {logic: test printed 'failures' 2 times}

test logic-bench-clean {the controller and the model pass both testbenches} -body {
    set result [run_bench [make_tree clean]]
    list [dict get $result status] [dict get $result figures]
} -result {0 {failures 0 unknown_outputs 0}}

test logic-bench-no-folder {the bench fails without SIGNOFF_DIR} -body {
    set result [run_bench [make_tree no_folder] ""]
    list [dict get $result status] [regexp {SIGNOFF_DIR is not set} [dict get $result output]]
} -result {1 1}

test logic-bench-missing-source {a missing source fails the bench} -body {
    set tree [make_tree missing]
    file delete [file join $tree rtl pld_model.sv]
    set result [run_bench $tree]
    list [dict get $result status] [regexp {cannot read rtl/pld_model.sv} [dict get $result output]] \
        [dict size [dict get $result figures]]
} -result {1 1 0}

test logic-bench-compile-error {a truncated source fails the bench} -body {
    set tree [make_tree compile]
    set channel [open [file join $tree rtl pld_sar.sv] w]
    puts $channel "module pld_sar (\n    input  logic clk,"
    close $channel
    set result [run_bench $tree]
    list [dict get $result status] [regexp {iverilog failed on logic} [dict get $result output]] \
        [dict size [dict get $result figures]]
} -result {1 1 0}

test logic-bench-no-figure {a testbench that prints no unknown_outputs line fails the bench} -body {
    set tree [make_tree no_figure]
    plant $tree reset_tb_no_figure.patch
    set result [run_bench $tree]
    list [dict get $result status] [regexp {printed no 'unknown_outputs = N' line} [dict get $result output]]
} -result {1 1}

test logic-bench-unknown {an output left unknown in reset is counted in both figures} -body {
    set tree [make_tree unknown]
    plant $tree sar_ungated_trim.patch
    set result [run_bench $tree]
    set figures [dict get $result figures]
    list [dict get $result status] [expr {[dict get $figures unknown_outputs] > 0}] \
        [expr {[dict get $figures failures] >= [dict get $figures unknown_outputs]}]
} -result {0 1 1}

file delete -force $scratch
cleanupTests
