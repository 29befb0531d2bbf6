# Gate netlist to SPICE

namespace eval netlist {
    namespace export *
}

proc netlist::fail {message} {
    return -code error -errorcode {NETLIST} "netlist: $message"
}

proc netlist::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read each cell's pin order and its whole definition from the kit's SPICE
proc netlist::kit_cells {path} {
    set pins [dict create]
    set texts [dict create]
    set name ""
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name list]} {
            set name [string tolower $name]
            dict set pins $name [regexp -all -inline {\S+} $list]
            dict set texts $name $line\n
            continue
        }
        if {$name ne ""} {
            dict append texts $name $line\n
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                set name ""
            }
        }
    }
    if {$name ne ""} {
        fail "$path: .subckt $name has no .ends"
    }
    if {[dict size $pins] == 0} {
        fail "$path defines no subcircuit"
    }
    return [dict create pins $pins texts $texts]
}

# Read each cell's output pins from the kit's Verilog models
proc netlist::kit_outputs {path} {
    set outputs [dict create]
    set text [regsub -all {//[^\n]*} [read_text $path] ""]
    foreach chunk [split [regsub -all {\mendmodule\M} $text \x01] \x01] {
        if {![regexp {\mmodule\s+(\w+)[^;]*;(.*)$} $chunk -> name body]} {
            continue
        }
        set pins {}
        foreach {- list} [regexp -all -inline {\moutput\s+([^;]+);} $body] {
            lappend pins {*}[regexp -all -inline {\w+} $list]
        }
        dict set outputs [string tolower $name] $pins
    }
    if {[dict size $outputs] == 0} {
        fail "$path defines no module"
    }
    return $outputs
}

# Split Verilog source into tokens, keeping escaped names whole
proc netlist::tokens {text} {
    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [regsub -all {//[^\n]*} $text " "]
    return [regexp -all -inline {\\\S+|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|[A-Za-z_][A-Za-z0-9_$]*|\d+|\S} $text]
}

# Parse one flat module into its ports, assignments and cell instances
proc netlist::parse {text} {
    set tokens [tokens $text]
    set count [llength $tokens]
    set position 0
    set expect {{token} {
        upvar tokens tokens position position count count
        if {$position >= $count} {
            netlist::fail "the netlist ends where '$token' was expected"
        }
        set found [lindex $tokens $position]
        if {$found ne $token} {
            netlist::fail "'$found' where '$token' was expected, token $position"
        }
        incr position
    }}
    set next {{} {
        upvar tokens tokens position position count count
        if {$position >= $count} {
            netlist::fail "the netlist ends inside the module"
        }
        set token [lindex $tokens $position]
        incr position
        return $token
    }}

    set modules [lsearch -all $tokens module]
    if {[llength $modules] != 1} {
        fail "the netlist holds [llength $modules] modules, not one"
    }
    set position [expr {[lindex $modules 0] + 1}]
    set module [apply $next]
    set header {}
    apply $expect (
    while {[set token [apply $next]] ne ")"} {
        if {$token ne ","} {
            lappend header [name $token]
        }
    }
    apply $expect ";"

    set directions [dict create]
    set widths [dict create]
    set assigns {}
    set instances {}
    while {[set token [apply $next]] ne "endmodule"} {
        switch -- $token {
            input - output - inout - wire {
                set range {}
                if {[lindex $tokens $position] eq "\["} {
                    incr position
                    set high [apply $next]
                    apply $expect :
                    set low [apply $next]
                    apply $expect "\]"
                    if {![string is integer -strict $high] || ![string is integer -strict $low]} {
                        fail "range \[$high:$low\] is not numeric"
                    }
                    set range [list $high $low]
                }
                while {[set item [apply $next]] ne ";"} {
                    if {$item eq ","} {
                        continue
                    }
                    set item [name $item]
                    if {$token ne "wire"} {
                        dict set directions $item $token
                    }
                    dict set widths $item $range
                }
            }
            assign {
                set left [net $tokens position]
                apply $expect =
                set right [net $tokens position]
                apply $expect ";"
                lappend assigns [list $left $right]
            }
            default {
                if {![regexp {^[A-Za-z_\\]} $token]} {
                    fail "unexpected '$token' in module $module"
                }
                set cell $token
                set instance [name [apply $next]]
                apply $expect (
                set pins [dict create]
                while {[set item [apply $next]] ne ")"} {
                    if {$item eq ","} {
                        continue
                    }
                    if {$item ne "."} {
                        fail "instance $instance connects by position, not by name"
                    }
                    set pin [apply $next]
                    apply $expect (
                    if {[lindex $tokens $position] eq ")"} {
                        set connected ""
                    } else {
                        set connected [net $tokens position]
                    }
                    apply $expect )
                    if {[dict exists $pins $pin]} {
                        fail "instance $instance connects pin $pin twice"
                    }
                    dict set pins $pin $connected
                }
                apply $expect ";"
                lappend instances [list $cell $instance $pins]
            }
        }
    }

    # Expand the header's ports into bits
    set ports {}
    foreach port $header {
        if {![dict exists $directions $port]} {
            fail "port $port has no direction"
        }
        set range [dict get $widths $port]
        if {$range eq ""} {
            lappend ports $port
        } else {
            lassign $range high low
            set step [expr {$high >= $low ? -1 : 1}]
            for {set bit $high} {$bit != $low + $step} {incr bit $step} {
                lappend ports "$port\[$bit\]"
            }
        }
    }
    return [dict create module $module ports $ports directions $directions widths $widths assigns $assigns \
        instances $instances]
}

# Strip the escape from a Verilog name
proc netlist::name {token} {
    if {[string index $token 0] eq "\\"} {
        return [string range $token 1 end]
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token]} {
        fail "'$token' is not a name"
    }
    return $token
}

# Read one net or bit at a token position, refusing constants and concatenations
proc netlist::net {tokens positionName} {
    upvar $positionName position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "\{"} {
        fail "concatenations are not converted"
    }
    if {[regexp {^\d+'} $token]} {
        fail "constant $token; the flow ties constants with tie cells"
    }
    set base [name $token]
    if {[lindex $tokens $position] eq "\["} {
        set bit [lindex $tokens [expr {$position + 1}]]
        if {![string is integer -strict $bit] || [lindex $tokens [expr {$position + 2}]] ne "\]"} {
            fail "part select of $base is not converted"
        }
        incr position 3
        return "$base\[$bit\]"
    }
    return $base
}

# Make a SPICE node name, refusing two nets that would meet
proc netlist::spice_name {names original} {
    set node [string tolower [regsub -all {[^A-Za-z0-9_]} [string map {\[ _ \] ""} $original] _]]
    if {[dict exists $names $node] && [dict get $names $node] ne $original} {
        fail "nets [dict get $names $node] and $original both become node $node"
    }
    return $node
}

# Convert a parsed module into a subcircuit of kit cells
#
# Ports keep the given order, and the kit's supply pins go to the nodes
# named in supplies. Cells that the netlist uses and that are not in have
# are copied from the kit after the subcircuit.
proc netlist::convert {design cells outputs subckt order supplies have} {
    set ports [dict get $design ports]
    if {$order eq ""} {
        set order $ports
    }
    if {[lsort $order] ne [lsort $ports] || [llength [lsort -unique $order]] != [llength $order]} {
        fail "port order '$order' does not list each port of [dict get $design module] once ([join $ports { }])"
    }
    set widths [dict get $design widths]

    # Join assigned nets, keeping a port's own name
    set alias [dict create]
    foreach pair [dict get $design assigns] {
        lassign $pair left right
        set left [resolve $alias $left]
        set right [resolve $alias $right]
        if {$left eq $right} {
            continue
        }
        set left_port [expr {$left in $ports}]
        set right_port [expr {$right in $ports}]
        if {$left_port && $right_port} {
            fail "ports $left and $right are joined; a SPICE subcircuit cannot join two ports without a device"
        }
        if {$right_port} {
            dict set alias $left $right
        } else {
            dict set alias $right $left
        }
    }

    set names [dict create]
    set port_nodes {}
    foreach port $order {
        set node [spice_name $names $port]
        dict set names $node $port
        lappend port_nodes $node
    }
    foreach {pin node} $supplies {
        if {[dict exists $names $node]} {
            fail "supply node $node is also a port"
        }
        dict set names $node $pin
    }

    set lines [list ".subckt $subckt [join $port_nodes] [join [dict values $supplies]]"]
    set used {}
    set instance_names [dict create]
    set driven [dict create]
    foreach instance [dict get $design instances] {
        lassign $instance cell label pins
        set key [string tolower $cell]
        if {![dict exists $cells pins $key]} {
            fail "cell $cell of instance $label is not in the kit's SPICE"
        }
        if {![dict exists $outputs $key]} {
            fail "cell $cell of instance $label has no Verilog model"
        }
        set outs [dict get $outputs $key]
        set instance_name x[spice_name $instance_names $label]
        dict set instance_names [string range $instance_name 1 end] $label
        set nodes {}
        foreach pin [dict get $cells pins $key] {
            if {[dict exists $supplies $pin]} {
                lappend nodes [dict get $supplies $pin]
                continue
            }
            set connected [expr {[dict exists $pins $pin] ? [dict get $pins $pin] : ""}]
            if {$connected eq ""} {
                if {$pin ni $outs} {
                    fail "input $pin of $label ($cell) is not connected"
                }
                set connected "${label}__$pin"
            }
            if {[dict exists $widths $connected] && [dict get $widths $connected] ne ""} {
                fail "bus $connected is connected whole to $pin of $label"
            }
            set connected [resolve $alias $connected]
            set node [spice_name $names $connected]
            dict set names $node $connected
            if {$pin in $outs} {
                if {[dict exists $driven $node]} {
                    fail "node $node is driven by both [dict get $driven $node] and $label"
                }
                dict set driven $node $label
            }
            lappend nodes $node
        }
        foreach pin [dict keys $pins] {
            if {$pin ni [dict get $cells pins $key]} {
                fail "$cell has no pin $pin (instance $label)"
            }
        }
        lappend lines "$instance_name [join $nodes] $key"
        if {$key ni $used} {
            lappend used $key
        }
    }
    lappend lines ".ends $subckt"

    # Check that a cell drives every output
    foreach bit $ports {
        regexp {^(.*?)(\[\d+\])?$} $bit -> base
        if {[dict get $design directions $base] eq "output"
            && ![dict exists $driven [spice_name $names [resolve $alias $bit]]]} {
            fail "output $bit is driven by no cell"
        }
    }

    # Copy the kit cells that are used and not defined elsewhere
    foreach key [lsort $used] {
        if {$key ni [string tolower $have]} {
            lappend lines "" [string trimright [dict get $cells texts $key]]
        }
    }
    return [join $lines \n]\n
}

# Follow assignments to the name that a net keeps
proc netlist::resolve {alias net} {
    for {set depth 0} {[dict exists $alias $net]} {incr depth} {
        if {$depth > 1000} {
            fail "assignments of $net form a loop"
        }
        set net [dict get $alias $net]
    }
    return $net
}

proc netlist::main {arguments} {
    set options [dict create -name "" -ports "" -supplies "VDD vdd VSS vss" -have ""]
    set files {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string match -* $word]} {
            if {![dict exists $options $word] && $word ni {-cells -models}} {
                fail "unknown option $word"
            }
            if {[llength $arguments] == 0} {
                fail "$word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } else {
            lappend files $word
        }
    }
    if {[llength $files] != 2 || ![dict exists $options -cells] || ![dict exists $options -models]} {
        fail "usage: verilog_netlist.tcl -cells KIT.spice -models KIT.v \[-name SUBCKT\] \[-ports LIST\]\
            \[-supplies {PIN NODE ...}\] \[-have CELLS\] NETLIST.v OUT.spice"
    }
    lassign $files source target

    puts stderr "netlist: reading [dict get $options -cells] and [dict get $options -models]"
    set cells [kit_cells [dict get $options -cells]]
    set outputs [kit_outputs [dict get $options -models]]
    puts stderr "netlist: converting $source"
    set design [parse [read_text $source]]
    set name [dict get $options -name]
    if {$name eq ""} {
        set name [dict get $design module]
    }
    set text [convert $design $cells $outputs $name [dict get $options -ports] [dict get $options -supplies] \
        [dict get $options -have]]
    set channel [open $target w]
    puts -nonewline $channel "* $name, generated by scripts/verilog_netlist.tcl from [file tail $source]\n\n$text"
    close $channel
    puts stderr "netlist: wrote $target with [llength [dict get $design instances]] cells"
}

# Run as a script unless sourced
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {netlist::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
