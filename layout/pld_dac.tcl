# Trim DAC layout
#
# Floor plan of the DAC (xdac of pld_chain), bottom to top, below stage 1:
#
#   inverters     xinvp0 .. xinvph (NWell)      xinvn0 .. xinvnh
#   trim buses    t0 t0b .. t6 t6b half halfb, Metal4
#   switches      xswp6 xswn6 | xswp5 xswn5 | .. | xswhn xswhd, each pair on its source bar
#   array buses   src0 .. src6 srch sumn sump idac, Metal4
#   unit array    0.75/8 um cells in rows between ptap bars, ringed by dummy cells
#
# Every array cell has its gate on idac and its source on vss. Cells of one net sit in pairs
# mirrored through the array centre, so each net's centroid is the centre; the three single
# cells (xsrc0, the balance and the half unit) and one spare take the centre. Each array
# column carries a Metal3 track for every net that it holds, up to that net's bus. The
# switches reach the array buses on Metal5 and the trim buses on Metal3, and the inverters
# reach the trim buses on Metal5, so that no two vertical runs meet. The output cascodes
# are drawn beside the stage 1 loads by dac_cascodes.

# Sizes from cells/pld_dac.spice, in um and units. Bits 4 to 6 are groups of eight units, each
# group an instance of its own.
set dac(unit_w) 0.75
set dac(unit_l) 8.0
set dac(bits) {1 2 4 8 16 32 64}
set dac(group) 8
set dac(ref_w) 0.75
set dac(ref) 6
set dac(switch) {0 {0.3 1} 1 {0.6 1} 2 {1.25 1} 3 {1.25 1} 4 {1.25 2} 5 {2.5 2} 6 {2.5 4} h {0.3 1}}
set dac(inverter) {0 {0.3 0.6} 1 {0.3 0.6} 2 {0.3 0.6} 3 {0.3 0.6} 4 {0.3 0.6} 5 {0.5 1.0} 6 {1.0 2.0} h {0.3 0.6}}
set dac(cascode_w) 2.5
set dac(cascode) 8
set dac(switch_l) 0.13

# Contact coverage of the cascodes in percent, which sit on the stage 1 outputs
set dac(diffcov) 20

# Array columns and spacing in um
set dac(columns) 6
set dac(gap) 0.5
set dac(track) 0.6
set dac(bus) 0.8

# Plan the array: the singles and a spare on the centre cells, then every net's pairs spread
# evenly from the centre outwards. Returns a dict from row,column to net.
proc dac_plan {rows columns singles pairs} {
    global dac
    set pitch_x [expr {2 * [half_width 1 $dac(unit_l)] + $dac(gap)}]
    set pitch_y [expr {0.9 + 2 * [half_height $dac(unit_w)]}]
    set cells {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {$r * $columns + $c < ($rows - 1 - $r) * $columns + ($columns - 1 - $c)} {
                set dx [expr {($c - ($columns - 1) / 2.0) * $pitch_x}]
                set dy [expr {($r - ($rows - 1) / 2.0) * $pitch_y}]
                lappend cells [list [expr {hypot($dx, $dy)}] $r $c]
            }
        }
    }
    set order {}
    dict for {net count} $pairs {
        for {set k 0} {$k < $count} {incr k} {
            lappend order [list [expr {($k + 0.5) / $count}] $net]
        }
    }
    set nets [concat [list [lrange $singles 0 1] [list [lindex $singles 2] spare]] \
        [lmap item [lsort -real -index 0 $order] {list [lindex $item 1] [lindex $item 1]}]]
    set plan [dict create]
    foreach cell [lsort -real -index 0 $cells] pair $nets {
        lassign $cell - r c
        if {$pair eq ""} {set pair {spare spare}}
        dict set plan $r,$c [lindex $pair 0]
        dict set plan [expr {$rows - 1 - $r}],[expr {$columns - 1 - $c}] [lindex $pair 1]
    }
    return $plan
}

# Draw a switch or an inverter half with its gate on Metal1, reached right of the device.
# Returns the x and y of its gate and drain accesses.
proc dac_device {name type w nf x y_bar} {
    global dac
    set l $dac(switch_l)
    set y [expr {$y_bar + 0.45 + [half_height $w]}]
    set unit [mos $name $type $w $l $nf $x $y 0 even $y_bar 100 0]
    set hw [half_width $nf $l]
    set gate [dict get $unit gate]
    set middle [dict get $unit middle]
    set x_gate [expr {$x + $hw + 0.6}]
    hwire metal1 $gate [expr {$x + $hw - 0.3}] [expr {$x_gate + 0.15}] 0.21
    set x_drain [expr {$x + [column_x $nf $l 0]}]
    if {$w < 0.6} {
        # The narrow contact holds less Metal1 than the minimum area
        rect metal1 [expr {$x_drain - 0.15}] [expr {$middle - 0.32}] [expr {$x_drain + 0.15}] [expr {$middle + 0.08}]
    }
    list $x_gate $gate $x_drain $middle
}

# Draw the DAC upwards from y0, centred on x = 0. Returns its top, its outer edge and the
# heights of the sump and sumn buses, which end on the left and right edges.
proc pld_dac {y0} {
    global dac
    set columns $dac(columns)
    set hu [half_width 1 $dac(unit_l)]
    set pitch_x [expr {2 * $hu + $dac(gap)}]
    set pitch_y [expr {0.9 + 2 * [half_height $dac(unit_w)]}]
    set bits $dac(bits)
    set cells [expr {[tcl::mathop::+ {*}$bits] + 2 + $dac(ref)}]
    set rows [expr {int(ceil(($cells + 1.0) / $columns))}]
    if {$rows * $columns % 2} {
        incr rows
    }
    set pairs [dict create]
    for {set bit 1} {$bit < [llength $bits]} {incr bit} {
        dict set pairs src$bit [expr {[lindex $bits $bit] / 2}]
    }
    dict set pairs idac [expr {$dac(ref) / 2}]
    set plan [dac_plan $rows $columns {src0 sumn srch} $pairs]
    set nets {src0 src1 src2 src3 src4 src5 src6 srch sumn idac}
    set device [dict create idac xdac_xref sumn xdac_xsrcb srch xdac_xsrch]
    foreach net [lrange $nets 0 6] bit {0 1 2 3 4 5 6} {
        dict set device $net xdac_xsrc$bit
    }
    set parts [dict create]
    set edge [expr {($columns / 2.0 + 1) * $pitch_x}]
    set x_idac [expr {$edge + 0.6}]

    # draw the unit array between ptap bars, ringed by dummy cells
    set tracks [dict create]
    for {set r -1} {$r <= $rows} {incr r} {
        set y_bar [expr {$y0 + 0.2 + ($r + 1) * $pitch_y}]
        tap ptap [expr {-$edge}] $edge $y_bar
        foreach s {-1 1} {
            tie vss [expr {$s * $edge}] $y_bar 1
        }
        set gate [expr {$y_bar + 0.45 + 2 * [half_height $dac(unit_w)] - 0.15}]
        set real {}
        for {set c -1} {$c <= $columns} {incr c} {
            set x [expr {($c - ($columns - 1) / 2.0) * $pitch_x}]
            set net spare
            if {$r >= 0 && $r < $rows && $c >= 0 && $c < $columns} {
                set net [dict get $plan $r,$c]
            }
            set w [expr {$net eq "idac" ? $dac(ref_w) : $dac(unit_w)}]
            set y [expr {$y_bar + 0.45 + [half_height $w]}]
            if {$net eq "spare"} {
                mos xdac_dummy[incr ::dummies] sg13_lv_nmos $w $dac(unit_l) 1 $x $y 0 none $y_bar 100 0
                continue
            }
            set name [dict get $device $net]
            dict incr parts $name
            set part [dict get $parts $name]
            if {$net in {src4 src5 src6}} {
                set group [expr {($part - 1) / $dac(group) + 1}]
                set part [expr {($part - 1) % $dac(group) + 1}]
                set name ${name}_$group
            }
            set unit [mos ${name}__$part sg13_lv_nmos $w $dac(unit_l) 1 $x $y 0 odd $y_bar 100 0]
            set x_track [expr {$x + ([lsearch $nets $net] - 4.5) * $dac(track)}]
            via 2 $x_track [dict get $unit middle]
            if {![dict exists $tracks $c,$net]} {
                dict set tracks $c,$net [list $x_track [dict get $unit middle]]
            }
            lappend real $c
        }

        # Join the row's gates, on Metal1 between neighbours and on Metal2 over spare cells,
        # and run both ends out to the idac lines on Metal2. The Metal2 sits above the gate
        # strap, clear of the drain straps.
        if {[llength $real] == 0} {
            continue
        }
        set y_join [expr {$gate + 0.13}]
        set inset [expr {$hu - 0.84}]
        set ends [list [expr {-$x_idac}]]
        foreach left [lrange $real 0 end-1] right [lrange $real 1 end] {
            set xl [expr {($left - ($columns - 1) / 2.0) * $pitch_x}]
            set xr [expr {($right - ($columns - 1) / 2.0) * $pitch_x}]
            if {$right == $left + 1} {
                hwire metal1 $gate [expr {$xl + $hu - 0.2}] [expr {$xr - $hu + 0.2}] 0.21
            } else {
                lappend ends [expr {$xl + $inset}] [expr {$xr - $inset}]
            }
        }
        foreach c [list [lindex $real 0] [lindex $real end]] s {-1 1} {
            lappend ends [expr {($c - ($columns - 1) / 2.0) * $pitch_x + $s * $inset}]
        }
        lappend ends $x_idac
        set ends [lsort -real $ends]
        foreach {from to} $ends {
            hwire metal2 $y_join $from $to 0.26
            foreach xv [list $from $to] {
                if {abs($xv) == $x_idac} {
                    via 2 $xv $y_join
                } else {
                    via 1 $xv $y_join
                }
            }
        }
    }
    set y [expr {$y0 + ($rows + 2) * $pitch_y + 0.6}]

    # run the tracks up to the array buses
    set buses [dict create]
    foreach net [list {*}$nets sump] {
        dict set buses $net $y
        set reach [expr {$net eq "idac" ? $x_idac + 0.2 : $edge}]
        hwire metal4 $y [expr {-$reach}] $reach
        set y [expr {$y + $dac(bus)}]
    }
    dict for {key track} $tracks {
        lassign $track x_track y_low
        set y_bus [dict get $buses [lindex [split $key ,] 1]]
        vwire metal3 $x_track $y_low $y_bus
        via 3 $x_track $y_bus
    }
    foreach s {-1 1} {
        vwire metal3 [expr {$s * $x_idac}] [expr {$y0 + 0.2 + $pitch_y}] [dict get $buses idac]
        via 3 [expr {$s * $x_idac}] [dict get $buses idac]
    }
    port_label idac metal4 [expr {-$edge + 0.3}] [dict get $buses idac]
    foreach net [list {*}[lrange $nets 0 8] sump] {
        net_label xdac_$net metal4 [expr {$edge - 0.3}] [dict get $buses $net]
    }

    # draw the switch pairs on their source bars
    set y_bar [expr {$y + 0.4}]
    set switches {}
    foreach bit {6 5 4 3 2 1 0 h} {
        lassign [dict get $dac(switch) $bit] w nf
        if {$bit eq "h"} {
            lappend switches [list xdac_xswhn xdac_xswhd half halfb srch sumn vdd $w $nf]
        } else {
            lappend switches [list xdac_xswp$bit xdac_xswn$bit t$bit t${bit}b src$bit sump sumn $w $nf]
        }
    }
    set width 0
    foreach switch $switches {
        set hw [half_width [lindex $switch end] $dac(switch_l)]
        set width [expr {$width + 4 * $hw + 3.2}]
    }
    set x [expr {-$width / 2.0}]
    set gates {}
    set top $y_bar
    foreach switch $switches {
        lassign $switch first second gate_first gate_second source drain_first drain_second w nf
        set hw [half_width $nf $dac(switch_l)]
        set x_source [expr {$x + 0.6}]
        set x_first [expr {$x + 1.2 + $hw}]
        set x_second [expr {$x_first + 2 * $hw + 1.2}]
        set x [expr {$x_second + $hw + 0.8}]
        hwire metal1 $y_bar [expr {$x_source - 0.15}] [expr {$x_second + $hw}]
        stack $x_source $y_bar 1 5
        vwire metal5 $x_source [dict get $buses $source] $y_bar
        via 4 $x_source [dict get $buses $source]
        foreach name [list $first $second] xd [list $x_first $x_second] \
                gate [list $gate_first $gate_second] drain [list $drain_first $drain_second] {
            lassign [dac_device $name sg13_lv_nmos $w $nf $xd $y_bar] x_gate y_gate x_drain middle
            stack $x_gate $y_gate 1 3
            lappend gates [list $gate $x_gate $y_gate]
            if {$drain eq "vdd"} {
                stack $x_drain $middle 2 4
                tie vdd $x_drain $middle 4
            } else {
                stack $x_drain $middle 2 5
                vwire metal5 $x_drain [dict get $buses $drain] $middle
                via 4 $x_drain [dict get $buses $drain]
            }
            set top [expr {max($top, $y_gate + 0.3)}]
        }
    }

    # draw the trim buses and the inverters above them
    set y [expr {$top + 0.8}]
    set trims {}
    foreach bit {0 1 2 3 4 5 6 h} {
        set name [expr {$bit eq "h" ? "half" : "t$bit"}]
        lappend trims $name ${name}b
    }
    foreach net $trims {
        dict set buses $net $y
        hwire metal4 $y [expr {-$edge}] $edge
        if {[string index $net end] eq "b"} {
            net_label xdac_$net metal4 [expr {$edge - 0.3}] $y
        } else {
            port_label $net metal4 [expr {-$edge + 0.3}] $y
        }
        set y [expr {$y + $dac(bus)}]
    }
    foreach gate $gates {
        lassign $gate net x_gate y_gate
        vwire metal3 $x_gate $y_gate [dict get $buses $net]
        via 3 $x_gate [dict get $buses $net]
    }
    set y_bar [expr {$y + 0.6}]
    set x [expr {-$edge + 1.0}]
    foreach type {pmos nmos} tap {ntap ptap} net {vdd vss} k {1 0} {
        set start $x
        foreach bit {0 1 2 3 4 5 6 h} {
            set w [lindex [dict get $dac(inverter) $bit] $k]
            set trim [expr {$bit eq "h" ? "half" : "t$bit"}]
            set hw [half_width 1 $dac(switch_l)]
            set x [expr {$x + $hw}]
            lassign [dac_device xdac_xinv[string index $type 0]$bit sg13_lv_$type $w 1 $x $y_bar] x_gate y_gate x_drain middle
            stack $x_gate $y_gate 1 5
            vwire metal5 $x_gate [dict get $buses $trim] $y_gate
            via 4 $x_gate [dict get $buses $trim]
            stack $x_drain $middle 2 5
            vwire metal5 $x_drain [dict get $buses ${trim}b] $middle
            via 4 $x_drain [dict get $buses ${trim}b]
            set x [expr {$x + $hw + 1.8}]
            set top [expr {max($top, $y_gate + 0.3)}]
        }
        tap $tap [expr {$start - 0.6}] [expr {$x - 1.2}] $y_bar
        set x_tie [expr {$type eq "pmos" ? -$edge : $edge}]
        hwire metal1 $y_bar [expr {$type eq "pmos" ? $start - 0.6 : $x - 1.2}] $x_tie
        tie $net $x_tie $y_bar 1
        if {$type eq "pmos"} {
            rect nwell [expr {$start - 1.0}] [expr {$y_bar - 0.5}] [expr {$x - 0.8}] [expr {$top + 0.5}]
        }
        set x [expr {$x + 1.0}]
    }
    dict create top [expr {$top + 1.0}] edge [expr {$x_idac + 0.5}] \
        sump [dict get $buses sump] sumn [dict get $buses sumn]
}

# Draw the output cascodes in the band of stage 1, on its p and n lines at xp and -xp, and
# run their sources on Metal5 out to x_sum and down to the sump and sumn buses
proc dac_cascodes {y_band xp x_sum y_sump y_sumn} {
    global dac
    set w $dac(cascode_w)
    set nf $dac(cascode)
    set hw [half_width $nf $dac(switch_l)]
    set y_bar [expr {$y_band + 0.2}]
    set y [expr {$y_bar + 0.45 + [half_height $w]}]
    foreach name {xdac_xcasp xdac_xcasn} s {-1 1} y_sum [list $y_sump $y_sumn] {
        set x [expr {$s * abs($xp)}]
        set unit [mos $name sg13_lv_nmos $w $dac(switch_l) $nf $x $y 0 odd $y_bar $dac(diffcov)]
        via 2 $x [dict get $unit middle]
        set x_out [expr {$x + $s * ($hw + 0.5)}]
        hwire metal1 $y_bar [expr {$x - $s * $hw}] $x_out
        stack $x_out $y_bar 1 5
        hwire metal5 $y_bar $x_out [expr {$s * $x_sum}] 0.4
        vwire metal5 [expr {$s * $x_sum}] $y_sum $y_bar 0.6
        hwire metal4 $y_sum [expr {$s * $x_sum}] 0
        via 4 [expr {$s * $x_sum}] $y_sum
        hwire metal2 [dict get $unit gate] $x $x_out 0.2
        stack $x_out [dict get $unit gate] 2 4
        tie vdd $x_out [dict get $unit gate] 4
    }
}

# Height that the cascodes take in the band of stage 1
proc dac_cascode_band {} {
    global dac
    expr {0.65 + 2 * [half_height $dac(cascode_w)] + 0.6}
}
