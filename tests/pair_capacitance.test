# Pair capacitance tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]
source [file join $scripts pair_capacitance.tcl]

# Table of a case, rounded to 0.01 fF and 0.1 percent
proc rows {name} {
    set rows {}
    foreach row [pairs::table [pairs::totals [file join $::cases $name]] $pairs::chain] {
        lassign $row pair p n difference percent between
        lappend rows [list $pair [format %.2f $p] [format %.2f $n] [format %.2f $difference] \
            [format %.1f $percent] [format %.2f $between]]
    }
    return $rows
}

test pairs-known {each side sums its capacitors, and a coupling between the sides counts once on each and once between} -body {
    lrange [rows pairs_known.spice] 0 1
} -result {{inp/inn 10.00 10.00 0.00 0.0 0.00} {o1p/o1n 20.00 20.00 0.00 0.0 2.00}}

test pairs-suffixes {values in farads, femtofarads and picofarads agree} -body {
    lindex [rows pairs_known.spice] 4
} -result {o4p/o4n 8.00 8.00 0.00 0.0 0.00}

test pairs-sign {the imbalance is p less n, of either sign} -body {
    lrange [rows pairs_known.spice] 2 3
} -result {{o2p/o2n 12.00 11.00 1.00 8.7 0.00} {o3p/o3n 9.00 10.00 -1.00 -10.5 0.00}}

test pairs-sign-swapped {swapping the sides swaps the sign} -body {
    lrange [rows pairs_swapped.spice] 2 3
} -result {{o2p/o2n 10.00 12.00 -2.00 -18.2 0.00} {o3p/o3n 10.00 9.00 1.00 10.5 0.00}}

test pairs-worst {the largest imbalance is found whichever pair holds it} -body {
    set known [pairs::worst [pairs::table [pairs::totals [file join $cases pairs_known.spice]] $pairs::chain]]
    set swapped [pairs::worst [pairs::table [pairs::totals [file join $cases pairs_swapped.spice]] $pairs::chain]]
    list [lindex $known 0] [lindex $swapped 0]
} -result {o3p/o3n o2p/o2n}

test pairs-report {the report ends on the largest imbalance} -body {
    lindex [pairs::report [file join $cases pairs_known.spice]] end
} -result {largest imbalance: o3p/o3n, -1.00 fF (-10.5%)}

test pairs-missing-file {a missing netlist fails} -body {
    pairs::totals [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*cannot read*no_such_netlist.spice*}

test pairs-garbled {a capacitor line with a net missing fails} -body {
    pairs::totals [file join $cases pairs_garbled.spice]
} -returnCodes error -match glob -result {*capacitor line 'c2 inn 10f'*}

test pairs-not-number {a capacitor value that is not a number fails} -body {
    pairs::totals [file join $cases pairs_not_number.spice]
} -returnCodes error -match glob -result {*'ten' is not a capacitance*}

test pairs-missing-net {a side without capacitance fails rather than reading zero} -body {
    pairs::report [file join $cases pairs_missing_net.spice]
} -returnCodes error -match glob -result {*no capacitance on o6n*}

test pairs-empty {a netlist without capacitors fails} -body {
    pairs::totals [file join $cases merge_schematic.spice]
} -returnCodes error -match glob -result {*holds no capacitors*}

test pairs-script-exit {the script exits non-zero on a failure} -body {
    catch {exec tclsh [file join $scripts pair_capacitance.tcl] [file join $cases pairs_garbled.spice] 2>@1}
} -result 1

cleanupTests
