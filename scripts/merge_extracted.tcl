# Merge extracted fingers into drawn units

namespace eval merge {
    namespace export *
}

proc merge::fail {message} {
    return -code error -errorcode {MERGE} "merge_extracted: $message"
}

# Convert a SPICE number with an SI suffix
proc merge::number {text} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]} {
        fail "'$text' is not a number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $suffix]]
    expr {$mantissa * $scale}
}

# Read a SPICE file into logical lines, joining continuations and dropping comments
proc merge::read_lines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path starts with a continuation"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Parse the subcircuits of a hierarchical extraction.
# Each becomes a dict of ports, devices {name nodes model params} and capacitors {a b farads}.
proc merge::parse {path} {
    set circuits [dict create]
    set current ""
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$current ne ""} {
                fail "$path: .subckt [lindex $words 1] inside $current"
            }
            set current [lindex $words 1]
            dict set circuits $current [dict create ports [lrange $words 2 end] devices {} capacitors {}]
            continue
        }
        if {$head eq ".ends"} {
            set current ""
            continue
        }
        if {[string index $head 0] eq "."} {
            continue
        }
        if {$current eq ""} {
            fail "$path: '$line' lies outside a subcircuit"
        }
        switch -- [string index $head 0] {
            c {
                if {[llength $words] != 4} {
                    fail "$path: capacitor line '$line'"
                }
                dict with circuits $current {
                    lappend capacitors [list [lindex $words 1] [lindex $words 2] [number [lindex $words 3]]]
                }
            }
            x {
                set params [dict create]
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                        dict set params [string tolower $key] [number $value]
                    } else {
                        lappend nodes $word
                    }
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                dict with circuits $current {
                    lappend devices [list [lindex $words 0] $nodes $model $params]
                }
            }
            default {
                fail "$path: unexpected element '$line'"
            }
        }
    }
    if {$current ne ""} {
        fail "$path: .subckt $current has no .ends"
    }
    return $circuits
}

# Read the port order of a subcircuit from its schematic
proc merge::schematic_ports {path name} {
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports $word
                }
            }
            return $ports
        }
    }
    fail "$path holds no subcircuit $name"
}

proc merge::clean {net} {
    regsub -all {[^A-Za-z0-9_]} $net _ net
    return $net
}

proc merge::format_value {value unit} {
    set scale [dict get {u 1e-6 p 1e-12 f 1e-15} $unit]
    return [format %.6g [expr {$value / $scale}]]$unit
}

# Merge the fingers of every drawn unit of top into one device. An instance named NAME__K
# is part K of the unit NAME. A MOS unit whose every terminal sits on one net, and a
# resistor with both ends on one net, is a shorted dummy and is dropped. Returns a dict of
# devices, capacitors and counts.
proc merge::merge {circuits top} {
    if {![dict exists $circuits $top]} {
        fail "no subcircuit $top (found [dict keys $circuits])"
    }
    set units [dict create]
    set capacitance [dict create]
    set bodies [dict create]
    set fingers 0

    # Capacitors of the top level
    foreach capacitor [dict get $circuits $top capacitors] {
        lassign $capacitor a b value
        add_capacitor capacitance $a $b $value
    }

    foreach instance [dict get $circuits $top devices] {
        lassign $instance name nodes cell
        if {![dict exists $circuits $cell]} {
            fail "$name: cell $cell is not in the extraction"
        }
        set ports [dict get $circuits $cell ports]
        if {[llength $ports] != [llength $nodes]} {
            fail "$name: [llength $nodes] nodes for the [llength $ports] ports of $cell"
        }
        set map [dict create]
        foreach port $ports node $nodes {
            dict set map $port $node
        }
        regexp {^[xX](.*?)(?:__\d+)?$} $name -> unit

        # A resistor cell's other ports (the body under its poly) carry only capacitance
        foreach device [dict get $circuits $cell devices] {
            lassign $device - inner model
            if {$model in {rppd rsil rhigh}} {
                set ends [list [dict get $map [lindex $inner 0]] [dict get $map [lindex $inner 1]]]
                foreach port $ports {
                    if {$port ni [lrange $inner 0 2]} {
                        dict set bodies [dict get $map $port] $ends
                    }
                }
            }
        }

        foreach device [dict get $circuits $cell devices] {
            lassign $device - inner model params
            if {[dict exists $circuits $model]} {
                fail "$name: $cell holds a subcircuit $model; only one level is merged"
            }
            set outer {}
            foreach node $inner {
                if {[dict exists $map $node]} {
                    lappend outer [dict get $map $node]
                } else {
                    lappend outer $unit/$node
                }
            }
            dict lappend units $unit [list $outer $model $params]
            incr fingers
        }
        foreach capacitor [dict get $circuits $cell capacitors] {
            lassign $capacitor a b value
            foreach end {a b} {
                set node [set $end]
                set $end [expr {[dict exists $map $node] ? [dict get $map $node] : "$unit/$node"}]
            }
            add_capacitor capacitance $a $b $value
        }
    }

    # Split each resistor body's capacitance between the two ends of its resistor
    set lumped [dict create]
    dict for {pair value} $capacitance {
        set ends {}
        foreach node $pair {
            lappend ends [expr {[dict exists $bodies $node] ? [dict get $bodies $node] : [list $node]}]
        }
        lassign $ends first second
        set share [expr {$value / ([llength $first] * [llength $second])}]
        foreach a $first {
            foreach b $second {
                add_capacitor lumped $a $b $share
            }
        }
    }
    set capacitance $lumped

    set devices {}
    set dropped 0
    dict for {unit parts} $units {
        set merged [merge_unit $unit $parts]
        if {$merged eq "dummy"} {
            incr dropped
        } else {
            lappend devices $merged
        }
    }
    dict create devices $devices capacitors $capacitance fingers $fingers dropped $dropped
}

proc merge::add_capacitor {name a b value} {
    upvar 1 $name capacitance
    if {$a eq $b} {
        return
    }
    set key [lsort [list $a $b]]
    if {[dict exists $capacitance $key]} {
        set value [expr {[dict get $capacitance $key] + $value}]
    }
    dict set capacitance $key $value
}

proc merge::merge_unit {unit parts} {
    set model [lindex $parts 0 1]
    foreach part $parts {
        if {[lindex $part 1] ne $model} {
            fail "$unit: parts of models $model and [lindex $part 1]"
        }
    }
    switch -glob -- $model {
        sg13_*_nmos - sg13_*_pmos {
            return [merge_mos $unit $model $parts]
        }
        default {
            if {[llength $parts] != 1} {
                fail "$unit: [llength $parts] parts of $model; only MOS units are merged"
            }
            lassign [lindex $parts 0] nodes - params
            if {[lindex $nodes 0] eq [lindex $nodes 1]} {
                return dummy
            }
            return [list $unit $nodes $model $params]
        }
    }
}

proc merge::merge_mos {unit model parts} {
    set gate ""
    set bulk ""
    set length ""
    set width ""
    set area [dict create]
    set perimeter [dict create]
    foreach part $parts {
        lassign $part nodes - params
        if {[llength $nodes] != 4} {
            fail "$unit: a finger with [llength $nodes] nodes"
        }
        lassign $nodes d g s b
        foreach {key value} [list gate $g bulk $b] {
            if {[set $key] eq ""} {
                set $key $value
            } elseif {[set $key] ne $value} {
                fail "$unit: fingers on ${key}s [set $key] and $value"
            }
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $params $key]} {
                fail "$unit: a finger without $key"
            }
        }
        foreach {key name} {l length w width} {
            set value [dict get $params $key]
            if {[set $name] eq ""} {
                set $name $value
            } elseif {abs($value - [set $name]) > 1e-9 * [set $name]} {
                fail "$unit: fingers of ${name}s [set $name] and $value"
            }
        }
        foreach {node a p} [list $d ad pd $s as ps] {
            if {![dict exists $area $node]} {
                dict set area $node 0.0
                dict set perimeter $node 0.0
            }
            dict set area $node [expr {[dict get $area $node] + [dict get $params $a]}]
            dict set perimeter $node [expr {[dict get $perimeter $node] + [dict get $params $p]}]
        }
    }
    set channel [lsort [dict keys $area]]
    if {[llength $channel] == 1 && [lindex $channel 0] eq $gate} {
        return dummy
    }
    if {[llength $channel] == 1} {
        # A capacitor unit has drain and source on one net and keeps half its junction on each
        set drain [lindex $channel 0]
        set source $drain
        dict set area $drain [expr {[dict get $area $drain] / 2.0}]
        dict set perimeter $drain [expr {[dict get $perimeter $drain] / 2.0}]
    } elseif {[llength $channel] != 2} {
        fail "$unit: fingers join [llength $channel] channel nets ([join $channel {, }])"
    } else {
        # Take the source on the bulk where one terminal is there, so that the netlist reads as drawn
        lassign $channel drain source
        if {$drain eq $bulk} {
            lassign [list $source $drain] drain source
        }
    }

    # Write one finger with m copies and that finger's share of the junctions. The kit's model
    # divides the fringe capacitance by ng, so ng stays 1. pre_layout = 0 leaves the overlap
    # capacitance that the wiring capacitors already hold.
    set count [llength $parts]
    set params [dict create w $width l $length ng 1 m $count \
        ad [expr {[dict get $area $drain] / $count}] as [expr {[dict get $area $source] / $count}] \
        pd [expr {[dict get $perimeter $drain] / $count}] ps [expr {[dict get $perimeter $source] / $count}] \
        pre_layout 0]
    list $unit [list $drain $gate $source $bulk] $model $params
}

# Write the merged netlist with the schematic's port order. Returns the counts.
proc merge::write {merged path top ports source} {
    set names [dict create]
    set used [dict create]
    foreach port $ports {
        dict set names $port $port
        dict set used $port 1
    }
    set channel [open $path w]
    puts $channel "* $top with one device per drawn unit, merged from $source"
    puts $channel ".subckt $top [join $ports]"

    set count 0
    foreach device [lsort -index 0 -dictionary [dict get $merged devices]] {
        lassign $device unit nodes model params
        set name [clean $unit]
        set line [list [expr {[string match -nocase x* $name] ? $name : "x$name"}]]
        foreach node $nodes {
            lappend line [net_name names used $node]
        }
        lappend line $model
        dict for {key value} $params {
            switch -- $key {
                w - l - pd - ps {lappend line $key=[format_value $value u]}
                ad - as {lappend line $key=[format_value $value p]}
                default {lappend line $key=[format %.6g $value]}
            }
        }
        if {$model eq "rppd" && ![dict exists $params b]} {
            lappend line b=0
        }
        puts $channel [join $line]
        incr count
    }

    set index 0
    set total 0.0
    set capacitors [dict get $merged capacitors]
    foreach pair [lsort -dictionary [dict keys $capacitors]] {
        set value [dict get $capacitors $pair]
        if {$value <= 0.0} {
            continue
        }
        lassign $pair a b
        puts $channel "c[incr index] [net_name names used $a] [net_name names used $b] [format_value $value f]"
        set total [expr {$total + $value}]
    }
    puts $channel ".ends $top"
    close $channel
    dict create devices $count fingers [dict get $merged fingers] dropped [dict get $merged dropped] \
        capacitors $index total $total
}

proc merge::net_name {names_var used_var node} {
    upvar 1 $names_var names $used_var used
    if {[dict exists $names $node]} {
        return [dict get $names $node]
    }
    set base [clean $node]
    set name $base
    set suffix 1
    while {[dict exists $used $name]} {
        set name ${base}_[incr suffix]
    }
    dict set names $node $name
    dict set used $name 1
    return $name
}

proc merge::run {extraction schematic output top} {
    set circuits [parse $extraction]
    set ports [schematic_ports $schematic $top]
    if {![dict exists $circuits $top]} {
        fail "no subcircuit $top in $extraction (found [dict keys $circuits])"
    }
    set drawn [dict get $circuits $top ports]
    foreach port $drawn {
        if {$port ni $ports} {
            fail "layout port $port is not a port of $top in $schematic"
        }
    }
    foreach port $ports {
        if {$port ni $drawn} {
            fail "port $port of $top is not drawn"
        }
    }
    write [merge $circuits $top] $output $top $ports $extraction
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh merge_extracted.tcl EXTRACTION SCHEMATIC OUTPUT TOP"
        exit 2
    }
    lassign $argv extraction schematic output top
    if {[catch {merge::run $extraction $schematic $output $top} result]} {
        puts stderr $result
        file delete $output
        exit 1
    }
    puts [format "merge_extracted: %s has %d devices from %d extracted fingers, %d shorted dummies dropped" \
        $output [dict get $result devices] [dict get $result fingers] [dict get $result dropped]]
    puts [format "merge_extracted: %d wiring capacitors, %.1f fF in all" \
        [dict get $result capacitors] [expr {[dict get $result total] * 1e15}]]
}
