# Limiting stage layout
#
# Floor plan of stages x2 to x6 of pld_chain, bottom to top. The tail (xm9) and the bleed
# sinks (xm10) stand in rows on both sides.
#
#        Rd          xr1          xr2          Rd
#                    vdd bar on an ntap
#        Db    xm12      xm11      xm13    Db         PMOS
#                         ptap
#        D    xm8     xm15__2     xm4    D    R4, flipped
#        D    xm7     xm15__1     xm3    D    R3
#        D    xm2     xm14__2     xm6    D    R2, flipped
#        D    xm1     xm14__1     xm5    D    R1
#                         ptap
#
# R1 and R2 share a gate strap, as do R3 and R4, and R2 and R3 share a tail bar. Each side
# of the pair has a unit in every row, in the left column of R1 and R2 and the right column
# of R3 and R4 (AB over BA). The p input and output run up the left column and the n ones
# up the right. The outputs cross over in the left gap and the inputs in the right one.

# Sizes from cells/pld_lim.spice: fingers per nf, widths and lengths in um
set lim(pair_w) 1.45
set lim(pair_l) 0.13
set lim(neutral) 6
set lim(tail) 20
set lim(tail_w) 5.0
set lim(tail_l) 0.2
set lim(sink) 2
set lim(diode_w) 2.0
set lim(bleeder) 2
set lim(bleeder_w) 2.25
set lim(pmos_l) 0.13
set lim(load_w) 4.0

proc load_length {nf rscale} {
    expr {4.0 * ($rscale * 25000.0 / (5.8 * $nf) - 17.5) / 260.0}
}

# Spacing in um (a crossing's runs lie lim(cross) either side of its gap's middle), dummy
# fingers, and contact coverage in percent (see mos in draw.tcl)
set lim(gap) 2.6
set lim(cross) 0.75
set lim(unit_gap) 0.5
set lim(dummy) 2
set lim(diffcov) 20
set lim(load_gap) 0.8

# Draw one side's tail rows, parts first, first + 1 and so on of unit name, from the tail
# line at x_drain outwards and about height high. Row pairs share a gate strap between
# ptap bars, and the bleed sink closes the top row. Returns the outer edge and the top, the
# sink's x and drain height, and the height of every drain strap.
proc tail_half {name side first fingers sink sink_name y0 height x_drain} {
    global lim
    set w $lim(tail_w)
    set l $lim(tail_l)
    set hh [half_height $w]
    set s [expr {$side eq "left" ? -1 : 1}]
    set rows [expr {max(1, round(($height + 0.25) / (2 * $hh + 0.55)))}]
    set per [expr {int(ceil(double($fingers) / $rows))}]
    set inner [expr {abs($x_drain) + 0.6}]
    set hk [half_width $sink $l]
    set outer [expr {$inner + 2 * [half_width $per $l] + $lim(unit_gap) + 2 * $hk}]

    set bar [expr {$y0 + 0.2}]
    set bars [list $bar]
    set middles {}
    for {set row 0} {$row < $rows} {incr row} {
        set nf [expr {min($per, $fingers - $row * $per)}]
        set flip [expr {$row % 2}]
        set y [expr {$flip ? $y + 2 * $hh + 0.2 : $bar + 0.45 + $hh}]
        if {$flip} {
            set bar [expr {$y + $hh + 0.45}]
            lappend bars $bar
        }
        set hw [half_width $nf $l]
        set x [expr {$s * ($inner + $hw)}]
        mos ${name}__[expr {$first + $row}] sg13_lv_nmos $w $l $nf $x $y $flip \
            [expr {$s < 0 ? "odd" : [mirrored odd $nf]}] $bar $lim(diffcov)
        set middle [expr {$y + ($flip ? 0.095 : -0.095)}]
        lappend middles $middle
        hwire metal2 $middle $x_drain $x 0.2
        via 2 $x_drain $middle

        # run the gate strap out to the vtail spine
        set gate [expr {$y + ($flip ? -1 : 1) * ($hh - 0.15)}]
        set low [expr {$flip ? $gate - 0.6 : $gate - 0.1}]
        set high [expr {$gate + 0.1}]
        if {$flip || $row == $rows - 1} {
            rect metal1 [expr {$s * $inner}] $low [expr {$s * ($outer + 0.3)}] $high
            rect metal2 [expr {$s * $inner}] $low [expr {$s * ($outer + 0.3)}] $high
            tie vtail [expr {$s * ($outer + 0.3)}] [expr {$high - 0.15}] 2
        }
    }

    # place the sink, a single finger with its drain next to the row
    set x_sink [expr {$s * ($inner + 2 * $hw + $lim(unit_gap) + $hk)}]
    set vias [expr {$sink > 1 || $s < 0 ? "odd" : "even"}]
    mos $sink_name sg13_lv_nmos $w $l $sink $x_sink $y $flip $vias $bar $lim(diffcov)
    via 2 $x_sink $middle

    # tie the ptap bars to the vss spine
    foreach y_tap $bars {
        tap ptap [expr {$s * $inner}] [expr {$s * $outer}] $y_tap
        tie vss [expr {$s * $outer}] $y_tap 1
    }
    dict create outer [expr {$outer + 0.3}] sink $x_sink sink_y $middle middles $middles \
        top [expr {max($y + $hh, [lindex $bars end] + 0.3)}]
}

# Draw the bleeders as a flipped PMOS row with the diode in the middle, the p side's units
# left of it and the n side's right, and a dummy at each end. Gates sit on the bleed strap
# at the bottom and sources on the vdd bar at the top. Returns the strap and bar heights,
# the drains' height and the x of the last bleeder's edge.
proc bleeder_row {prefix y_gate left right diode fingers} {
    global lim
    set w $lim(bleeder_w)
    set l $lim(pmos_l)
    set hh [half_height $w]
    set hw [half_width $fingers $l]
    set hd [half_width 1 $l]
    set hu [half_width $lim(dummy) $l]
    set ug $lim(unit_gap)
    set y [expr {$y_gate + $hh - 0.15}]
    set y_vdd [expr {$y + $hh + 0.45}]
    set middle [expr {$y + 0.095}]

    mos $diode sg13_lv_pmos $lim(diode_w) $l 1 0 [expr {$y_gate + [half_height $lim(diode_w)] - 0.15}] 1 odd $y_vdd $lim(diffcov)
    rect metal2 [expr {-$hd + 0.05}] $y_gate [expr {$hd - 0.05}] $middle
    set x [expr {$hd + $ug + $hw}]
    foreach names [list $left $right] s {-1 1} {
        foreach name $names {
            mos $name sg13_lv_pmos $w $l $fingers [expr {$s * $x}] $y 1 \
                [expr {$s < 0 ? "odd" : [mirrored odd $fingers]}] $y_vdd $lim(diffcov)
            set x [expr {$x + 2 * $hw + $ug}]
        }
        set x [expr {$x - $hw + $hu}]
        mos ${prefix}_dummy[incr ::dummies] sg13_lv_pmos $w $l $lim(dummy) [expr {$s * $x}] $y 1 none $y_vdd $lim(diffcov)
        set end [expr {$x - $hu - $ug}]
        hwire metal2 $middle [expr {$s * ($hd + $ug)}] [expr {$s * $end}] 0.2
        set x [expr {$hd + $ug + $hw}]
    }
    set edge [expr {$end + $ug + 2 * $hu}]
    hwire metal1 $y_gate [expr {-$end}] $end 0.21
    hwire metal2 $y_gate [expr {-$end}] $end 0.2
    tap ntap [expr {-$edge}] $edge $y_vdd
    rect nwell [expr {-$edge - 0.4}] [expr {$y_gate - 0.4}] [expr {$edge + 0.4}] [expr {$y_vdd + 0.55}]
    dict create gate $y_gate vdd $y_vdd middle $middle end $end
}

# Draw the loads side by side between dummies, all with their bottoms on the vdd bar and
# the dummies' tops too. Returns the top, the top terminals' height and the loads' x.
proc load_row {y_vdd names w l} {
    global lim
    set g $lim(load_gap)
    set half [expr {$l / 2.0 + 0.43}]
    set y [expr {$y_vdd + 0.8 + $half}]
    set bottom [expr {$y - $l / 2.0 - 0.24}]
    set top [expr {$y + $l / 2.0 + 0.24}]
    set cell [device rppd w $w l $l bar 0 guard 0]
    set xs {}
    foreach name $names k {-1.5 -0.5 0.5 1.5} {
        set x [expr {$k * ($w + $g)}]
        lappend xs $x
        put $cell $name $x $y
        rect metal1 [expr {$x - $w / 2.0 + 0.07}] $y_vdd [expr {$x + $w / 2.0 - 0.07}] $bottom
    }
    foreach x [list [lindex $xs 0] [lindex $xs end]] s {-1 1} {
        set side [expr {$x + $s * ($w / 2.0 + 0.4)}]
        hwire metal1 $top $x $side
        vwire metal1 $side $y_vdd $top
    }
    dict create top [expr {$y + $half}] terminal $top p [lindex $xs 1] n [lindex $xs 2]
}

# Heights of the four pair rows and their ptaps, straps and bars from y0
proc pair_rows {y0 hh} {
    set p0 [expr {$y0 + 0.2}]
    set bar1 [expr {$p0 + 0.7}]
    set r1 [expr {$bar1 + 0.22 + $hh}]
    set r2 [expr {$r1 + 2 * $hh + 0.2}]
    set bar23 [expr {$r2 + $hh + 0.22}]
    set r3 [expr {$bar23 + 0.22 + $hh}]
    set r4 [expr {$r3 + 2 * $hh + 0.2}]
    set bar4 [expr {$r4 + $hh + 0.22}]
    dict create p0 $p0 p5 [expr {$bar4 + 0.7}] bars [list $bar1 $bar23 $bar4] \
        r1 $r1 r2 $r2 r3 $r3 r4 $r4 g12 [expr {$r1 + $hh + 0.1}] g34 [expr {$r3 + $hh + 0.1}] \
        m1 [expr {$r1 - 0.095}] m2 [expr {$r2 + 0.095}] m3 [expr {$r3 - 0.095}] m4 [expr {$r4 + 0.095}]
}

# Join the facing gate straps of R1 and R2, and of R3 and R4, from x1 to x2
proc gate_fill {rows hh x1 x2} {
    foreach {lower upper} [list [dict get $rows r1] [dict get $rows r2] [dict get $rows r3] [dict get $rows r4]] {
        rect metal1 $x1 [expr {$lower + $hh - 0.25}] $x2 [expr {$upper - $hh + 0.25}]
    }
}

# Draw what a stage holds around its pair rows: tail bars and ptaps, a band of the given
# height for other cells, the bleeders, the loads, the tails, and the p and n lines at xp
# and -xp. The lines join those of the stage below, at x_in, on the bottom edge. Returns
# the top, the lines' x, the outer edge, the band's bottom and the x of the tail lines.
proc stage_around {x y0 x_in rows edge xp band parts} {
    dict with parts {}
    set xn [expr {-$xp}]
    lassign [dict get $rows bars] bar1 bar23 bar4

    # run the tail bars out to the tail lines
    set x_drain [expr {$edge + 0.8}]
    foreach y [list $bar1 $bar23 $bar4] {
        hwire metal1 $y [expr {-$x_drain}] $x_drain
        foreach s {-1 1} {
            stack [expr {$s * $x_drain}] $y 1 3
        }
    }
    net_label ${x}_tail metal1 0 $bar23

    # tie the ptaps to vss
    foreach y [list [dict get $rows p0] [dict get $rows p5]] {
        tap ptap [expr {-$edge}] $edge $y
        foreach s {-1 1} {
            stack [expr {$s * $edge}] $y 1 4
            tie vss [expr {$s * $edge}] $y 4
        }
    }

    # draw the bleeders and the loads
    set y_band [expr {[dict get $rows p5] + 0.9}]
    lassign $bleeders left right diode fingers
    set bleed [bleeder_row $x [expr {$y_band + $band + 0.6}] $left $right $diode $fingers]
    set y_vdd [dict get $bleed vdd]
    lassign $loads names w l
    set load [load_row $y_vdd $names $w $l]
    hwire metal1 $y_vdd [expr {-$edge}] $edge
    foreach s {-1 1} {
        stack [expr {$s * $edge}] $y_vdd 1 4
        tie vdd [expr {$s * $edge}] $y_vdd 4
    }
    net_label ${x}_bleed metal2 0 [dict get $bleed gate]

    # draw the tails as tall as the stage and run bleed to their sinks
    set top [expr {[dict get $load top] + 1.0}]
    set height [expr {$top - $y0}]
    set y_bleed [dict get $bleed gate]
    set x_bleed [expr {min([dict get $bleed end] - 0.3, abs($xp) - 1.0)}]
    set first 1
    lassign $tail name fingers sink_fingers sinks
    foreach side {left right} s {-1 1} sink $sinks {
        set half [tail_half $name $side $first [expr {$fingers / 2}] $sink_fingers $sink $y0 $height [expr {$s * $x_drain}]]
        set top [expr {max($top, [dict get $half top])}]
        incr first [llength [dict get $half middles]]
        set outer [dict get $half outer]
        vwire metal3 [expr {$s * $x_drain}] $bar1 [tcl::mathfunc::max $bar4 {*}[dict get $half middles]]
        set x_sink [dict get $half sink]
        stack [expr {$s * $x_bleed}] $y_bleed 2 4
        hwire metal4 $y_bleed [expr {$s * $x_bleed}] $x_sink
        via 3 $x_sink $y_bleed
        vwire metal3 $x_sink [dict get $half sink_y] $y_bleed
    }
    set top [expr {$top + 0.8}]

    # draw the p and n lines, inputs from the bottom edge and outputs up through the loads
    set g12 [dict get $rows g12]
    set m3 [dict get $rows m3]
    foreach xline [list $xp $xn] xload [list [dict get $load p] [dict get $load n]] xbelow $x_in s {-1 1} {
        vwire metal3 $xline $y0 $g12
        stack $xline $g12 1 3
        if {$xbelow ne ""} {
            hwire metal3 $y0 $xbelow $xline
        }
        vwire metal3 $xline $m3 $top
        hwire metal2 [dict get $bleed middle] $xline [expr {$s * 1.0}] 0.2
        foreach y [list $m3 [dict get $rows m4] [dict get $bleed middle]] {
            via 2 $xline $y
        }
        hwire metal3 [dict get $load terminal] $xline $xload
        via 2 $xload [dict get $load terminal]
    }
    dict create top $top xp $xp xn $xn outer $outer band $y_band edge $x_drain
}

# Draw stage index, nf fingers a unit, upwards from y0 (see stage_around). Stage 6 takes its
# own load scale and bleeder count (rscale and nbleed in cells/pld_chain.spice).
proc pld_lim {index nf y0 x_in {rscale 1} {bleeders ""}} {
    global lim
    set x x$index
    set w $lim(pair_w)
    set l $lim(pair_l)
    set hh [half_height $w]
    set hs [half_width $nf $l]
    set neutral [expr {$lim(neutral) * $nf}]
    if {$bleeders eq ""} {
        set bleeders [expr {$lim(bleeder) * $nf}]
    }
    set n1 [expr {($neutral + 1) / 2}]
    set n2 [expr {$neutral - $n1}]
    set hm [half_width $n1 $l]
    set hd [half_width $lim(dummy) $l]
    set gap $lim(gap)
    set rows [pair_rows $y0 $hh]
    dict with rows {}
    lassign $bars bar1 bar23 bar4

    # place the pair and neutralising rows, a neutralising part one finger short on the left
    set xl [expr {-($hm + $gap + $hs)}]
    set xr [expr {-$xl}]
    set xd [expr {$xr + $hs + $lim(unit_gap) + $hd}]
    foreach row [list \
            [list $r1 0 $bar1 ${x}_xm1 ${x}_xm14__1 ${x}_xm5 $n1] \
            [list $r2 1 $bar23 ${x}_xm2 ${x}_xm14__2 ${x}_xm6 $n2] \
            [list $r3 0 $bar23 ${x}_xm7 ${x}_xm15__1 ${x}_xm3 $n1] \
            [list $r4 1 $bar4 ${x}_xm8 ${x}_xm15__2 ${x}_xm4 $n2]] {
        lassign $row y flip bar left middle right count
        set hc [half_width $count $l]
        mos $left sg13_lv_nmos $w $l $nf $xl $y $flip odd $bar $lim(diffcov) 0
        mos $middle sg13_lv_nmos $w $l $count [expr {$hc - $hm}] $y $flip all $bar $lim(diffcov) 0
        mos $right sg13_lv_nmos $w $l $nf $xr $y $flip [mirrored odd $nf] $bar $lim(diffcov) 0
        foreach xe [list [expr {-$xd}] $xd] {
            mos ${x}_dummy[incr ::dummies] sg13_lv_nmos $w $l $lim(dummy) $xe $y $flip none $bar $lim(diffcov)
        }
        set m [expr {$y + ($flip ? 0.095 : -0.095)}]
        hwire metal2 $m [expr {2 * $hc - $hm - 0.1}] [expr {$xr - $hs + 0.1}] 0.2
    }

    # join the gate straps, p over the left and middle of R1 and R2 and the right of R3 and R4
    gate_fill $rows $hh [expr {$xl - $hs + 0.15}] [expr {$hm - 0.15}]
    gate_fill $rows $hh [expr {$xr - $hs + 0.15}] [expr {$xr + $hs - 0.15}]

    # cross the outputs between R2 and R3 and the inputs between the gate straps
    cross [expr {-($hm + $gap / 2.0)}] $gap $lim(cross) $m2 $m3
    cross [expr {$hm + $gap / 2.0}] $gap $lim(cross) $g12 $g34 1

    # join the outputs of R1 and R2 over the outer halves of the side columns
    foreach xo [list [expr {$xl - $hs / 2.0}] [expr {$xr + $hs / 2.0}]] {
        vwire metal3 $xo $m1 $m2
        via 2 $xo $m1
        via 2 $xo $m2
    }

    # Keep the lines over the inner halves of the side columns, but clear of the input
    # crossing's landing in a narrow column
    set xp [expr {-max($xr - $hs / 2.0, $hm + $gap + 1.0)}]
    stage_around $x $y0 $x_in $rows [expr {$xd + $hd}] $xp 0 [dict create \
        bleeders [list ${x}_xm12 ${x}_xm13 ${x}_xm11 $bleeders] \
        loads [list [list ${x}_dummy[incr ::dummies] ${x}_xr1 ${x}_xr2 ${x}_dummy[incr ::dummies]] \
            $lim(load_w) [load_length $nf $rscale]] \
        tail [list ${x}_xm9 [expr {$lim(tail) * $nf}] [expr {$lim(sink) / 2}] [list ${x}_xm10__1 ${x}_xm10__2]]]
}
