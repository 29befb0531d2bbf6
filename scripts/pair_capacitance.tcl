# Wiring capacitance of the chain's differential pairs

namespace eval pairs {
    namespace export *
    variable chain {inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n}
}

proc pairs::fail {message} {
    return -code error -errorcode {PAIRS} "pair_capacitance: $message"
}

# Convert a SPICE value with an SI suffix to farads
proc pairs::farads {text} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$} $text -> mantissa suffix]} {
        fail "'$text' is not a capacitance"
    }
    expr {$mantissa * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]}
}

# Sum the capacitors of a netlist on each net, and keep each capacitor between two nets.
# A capacitor between the two sides of a pair counts once on each side.
proc pairs::totals {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set sides [dict create]
    set between [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4} {
            fail "$path: capacitor line '$line'"
        }
        lassign $words - a b value
        set value [farads $value]
        if {$a eq $b} {
            continue
        }
        foreach net [list $a $b] {
            dict set sides $net [expr {([dict exists $sides $net] ? [dict get $sides $net] : 0.0) + $value}]
        }
        set key [lsort [list $a $b]]
        dict set between $key [expr {([dict exists $between $key] ? [dict get $between $key] : 0.0) + $value}]
    }
    if {[dict size $sides] == 0} {
        fail "$path holds no capacitors"
    }
    dict create sides $sides between $between
}

# Rows of {pair p n difference percent between}, in fF, for nets listed p side first. The
# last column is the capacitance between the two sides, which a differential signal sees
# twice.
proc pairs::table {totals nets} {
    set sides [dict get $totals sides]
    set rows {}
    foreach {p n} $nets {
        foreach net [list $p $n] {
            if {![dict exists $sides $net]} {
                fail "no capacitance on $net"
            }
        }
        set cp [expr {[dict get $sides $p] * 1e15}]
        set cn [expr {[dict get $sides $n] * 1e15}]
        set key [lsort [list $p $n]]
        set cb [expr {[dict exists $totals between $key] ? [dict get $totals between $key] * 1e15 : 0.0}]
        set difference [expr {$cp - $cn}]
        lappend rows [list $p/$n $cp $cn $difference [expr {200.0 * $difference / ($cp + $cn)}] $cb]
    }
    return $rows
}

# The pair whose sides differ most, relative to their mean
proc pairs::worst {rows} {
    set worst [lindex $rows 0]
    foreach row $rows {
        if {abs([lindex $row 4]) > abs([lindex $worst 4])} {
            set worst $row
        }
    }
    return $worst
}

# Lines of the printed table
proc pairs::report {path} {
    variable chain
    set rows [table [totals $path] $chain]
    set lines [list [format "%-10s %8s %8s %8s %10s %10s" pair "p fF" "n fF" "p-n fF" imbalance "between fF"]]
    foreach row $rows {
        lappend lines [format "%-10s %8.1f %8.1f %8.2f %9.1f%% %10.2f" {*}$row]
    }
    lassign [worst $rows] name - - difference percent
    lappend lines [format "largest imbalance: %s, %.2f fF (%.1f%%)" $name $difference $percent]
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh pair_capacitance.tcl NETLIST"
        exit 2
    }
    if {[catch {pairs::report [lindex $argv 0]} lines]} {
        puts stderr $lines
        exit 1
    }
    puts "pair_capacitance: wiring capacitance of each side in [lindex $argv 0]"
    foreach line $lines {
        puts $line
    }
}
