# Extraction merge tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]
source [file join $scripts merge_extracted.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pld_merge_[pid]]
file mkdir $scratch

# Merge a case against the test schematic and read the result back
proc merged {name} {
    set output [file join $::scratch [file rootname $name].spice]
    set counts [merge::run [file join $::cases $name] [file join $::cases merge_schematic.spice] $output top]
    set channel [open $output]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list $counts $lines
}

# Find the capacitor between two nets, in either order
proc capacitor {lines a b} {
    foreach line $lines {
        if {[string match c* [lindex $line 0]] && [lsort [lrange $line 1 2]] eq [lsort [list $a $b]]} {
            return [lindex $line 3]
        }
    }
    return ""
}

proc line_of {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

test merge-counts {two parts make one unit and the shorted dummy goes} -body {
    lassign [merged merge_hierarchy.spice] counts
    list [dict get $counts devices] [dict get $counts fingers] [dict get $counts dropped]
} -result {4 12 1}

test merge-unit-sizes {a unit is one finger with m copies and each finger's share of every net} -body {
    lassign [merged merge_hierarchy.spice] counts lines
    line_of $lines x1_xm1
} -result {x1_xm1 outn inp tail vss sg13_lv_nmos w=1u l=0.13u ng=1 m=6 ad=0.24p as=0.24p pd=1.81333u ps=1.81333u pre_layout=0}

test merge-source-on-bulk {the source lands on the bulk net when the finger has it as source} -body {
    lassign [merged merge_hierarchy.spice] counts lines
    lrange [line_of $lines x1_xm9] 1 4
} -result {tail vtail vss vss}

test merge-source-on-bulk-swapped {the source lands on the bulk net when the finger has it as drain} -body {
    lassign [merged merge_hierarchy.spice] counts lines
    set line [line_of $lines x1_xm10]
    list {*}[lrange $line 1 4] [lindex $line 10] [lindex $line 11]
} -result {bleed vtail vss vss ad=1.7p as=0.95p}

test merge-port-order {ports follow the schematic, not the extraction} -body {
    lassign [merged merge_hierarchy.spice] counts lines
    lsearch -inline $lines .subckt*
} -result {.subckt top vdd vss inp outn vtail}

test merge-resistor-body {a resistor body's capacitance is shared by its two ends} -body {
    lassign [merged merge_hierarchy.spice] counts lines
    list [capacitor $lines vdd vss] [capacitor $lines outn vdd] [lrange [line_of $lines x1_xr2] 1 end]
} -result {1f 0.2f {vdd outn vss rppd l=7.42u w=4u b=0}}

test merge-capacitance {parallel capacitors add up, inside the units and at the top} -body {
    lassign [merged merge_hierarchy.spice] counts lines
    list [capacitor $lines inp outn] [capacitor $lines outn vss] [format %.2f [expr {[dict get $counts total] * 1e15}]]
} -result {1.6f 4.05f 7.05}

test merge-capacitor-counts {a unit with drain and source on one net stays, a dummy load goes} -body {
    lassign [merged merge_capacitor.spice] counts
    list [dict get $counts devices] [dict get $counts fingers] [dict get $counts dropped]
} -result {1 7 1}

test merge-capacitor-unit {a capacitor unit keeps half of every finger's junction on each terminal} -body {
    lassign [merged merge_capacitor.spice] counts lines
    line_of $lines x2_xm14
} -result {x2_xm14 outn inp outn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=6 ad=0.24p as=0.24p pd=1.81333u ps=1.81333u pre_layout=0}

test merge-dummy-load {a dummy load's body capacitance lands between its net and the substrate} -body {
    lassign [merged merge_capacitor.spice] counts lines
    list [capacitor $lines vdd vss] [capacitor $lines inp outn]
} -result {2f 0.2f}

test merge-two-gates {parts of one unit on two gates fail} -body {
    merged merge_two_gates.spice
} -returnCodes error -match glob -result {*x1_xm1: fingers on gates inp and vdd*}

test merge-two-widths {parts of one unit with fingers of two widths fail} -body {
    merged merge_two_widths.spice
} -returnCodes error -match glob -result {*x1_xm1: fingers of widths 1e-6 and 2e-6*}

test merge-garbled {an element that the merge does not know fails} -body {
    merged merge_garbled.spice
} -returnCodes error -match glob -result {*unexpected element 'L1 inp outn 1n'*}

test merge-missing {a missing extraction fails} -body {
    merged no_such_extraction.spice
} -returnCodes error -match glob -result {*cannot read*no_such_extraction.spice*}

test merge-missing-port {a schematic port that the layout lacks fails} -body {
    set schematic [file join $scratch wide.spice]
    set channel [open $schematic w]
    puts $channel ".subckt top vdd vss inp outn vtail extra"
    puts $channel ".ends"
    close $channel
    merge::run [file join $cases merge_hierarchy.spice] $schematic [file join $scratch wide_out.spice] top
} -returnCodes error -match glob -result {*port extra of top is not drawn*}

test merge-script-exit {the script exits non-zero and leaves no netlist on a failure} -body {
    set output [file join $scratch failed.spice]
    set status [catch {exec tclsh [file join $scripts merge_extracted.tcl] [file join $cases merge_two_gates.spice] \
        [file join $cases merge_schematic.spice] $output top 2>@1}]
    list $status [file exists $output]
} -result {1 0}

cleanupTests
file delete -force $scratch
