# Input stage layout
#
# Floor plan of stage 1 (x1 of pld_chain), bottom to top. The tail (xm41) and the bleed
# sinks (xm42) stand in rows on both sides, as in the later stages.
#
#        Rd           xr1            xr2           Rd
#                     vdd bar on an ntap
#        Db   xm44 to xm47      xm43     xm48 to xm51   Db
#             xdac_xcasp                   xdac_xcasn         band for the DAC cascodes
#                            ptap
#        D   xm36 to xm40    |    xm16 to xm20   D    R4, flipped
#        D   xm31 to xm35    |    xm11 to xm15   D    R3
#        D   xm6 to xm10     |    xm26 to xm30   D    R2, flipped
#        D   xm1 to xm5      |    xm21 to xm25   D    R1
#                            ptap
#
# Each half row holds a quarter of one side's units, so the pair is AB over BA in blocks of
# two rows. Both crossings share the middle gap, the outputs close to the centre and the
# inputs further out.

# Counts and load size from cells/pld_lim_in.spice, in um. The fingers are those of the
# later stages (lim in layout/pld_lim.tcl).
set lim_in(fingers) 10
set lim_in(units) 20
set lim_in(tail) 300
set lim_in(sink) 2
set lim_in(bleeders) 4
set lim_in(bleeder) 6
set lim_in(load_w) 10.0
set lim_in(load_l) 6.85

# Middle gap, and the offsets of the output and input crossings from its middle, in um
set lim_in(gap) 3.6
set lim_in(cross) {0.6 1.3}

# Draw stage 1 upwards from y0, leaving a band of the given height for the DAC cascodes
# between the pair and the bleeders (see stage_around).
proc pld_lim_in {y0 band} {
    global lim lim_in
    set x x1
    set w $lim(pair_w)
    set l $lim(pair_l)
    set nf $lim_in(fingers)
    set units $lim_in(units)
    if {$units % 4} {
        error "pld_lim_in: $units units a side do not fill four half rows"
    }
    set per [expr {$units / 4}]
    set hh [half_height $w]
    set hs [half_width $nf $l]
    set hd [half_width $lim(dummy) $l]
    set gap $lim_in(gap)
    set pitch [expr {2 * $hs + $lim(unit_gap)}]
    set end [expr {$gap / 2.0 + $per * $pitch - $lim(unit_gap)}]
    set xd [expr {$end + $lim(unit_gap) + $hd}]
    set rows [pair_rows $y0 $hh]
    dict with rows {}
    lassign $bars bar1 bar23 bar4

    # place the pair rows, the p input's units left in R1 and R2 and right in R3 and R4
    set first [list 1 [expr {1 + $per}] [expr {$units + 1 + 2 * $per}] [expr {$units + 1 + 3 * $per}]]
    set second [list [expr {$units + 1}] [expr {$units + 1 + $per}] [expr {1 + 2 * $per}] [expr {1 + 3 * $per}]]
    foreach y [list $r1 $r2 $r3 $r4] flip {0 1 0 1} bar [list $bar1 $bar23 $bar23 $bar4] \
            left $first right $second {
        for {set k 0} {$k < $per} {incr k} {
            set xk [expr {$gap / 2.0 + $hs + $k * $pitch}]
            mos ${x}_xm[expr {$left + $k}] sg13_lv_nmos $w $l $nf -$xk $y $flip odd $bar $lim(diffcov) 0
            mos ${x}_xm[expr {$right + $k}] sg13_lv_nmos $w $l $nf $xk $y $flip [mirrored odd $nf] $bar $lim(diffcov) 0
        }
        foreach xe [list [expr {-$xd}] $xd] {
            mos ${x}_dummy[incr ::dummies] sg13_lv_nmos $w $l $lim(dummy) $xe $y $flip none $bar $lim(diffcov)
        }
        set m [expr {$y + ($flip ? 0.095 : -0.095)}]
        foreach s {-1 1} {
            hwire metal2 $m [expr {$s * ($gap / 2.0 + 0.1)}] [expr {$s * ($end - 0.1)}] 0.2
        }
    }
    foreach s {-1 1} {
        gate_fill $rows $hh [expr {$s * ($gap / 2.0 + 0.15)}] [expr {$s * ($end - 0.15)}]
    }

    # cross the outputs and the inputs in the middle gap
    lassign $lim_in(cross) inner outer
    cross 0 $gap $inner $m2 $m3
    cross 0 $gap $outer $g12 $g34 1

    # join the outputs of R1 and R2 over the second unit from the outside
    set xo [expr {$gap / 2.0 + $hs + ($per - 2) * $pitch}]
    foreach s {-1 1} {
        vwire metal3 [expr {$s * $xo}] $m1 $m2
        via 2 [expr {$s * $xo}] $m1
        via 2 [expr {$s * $xo}] $m2
    }

    # run the lines over the second unit from the gap
    set xp [expr {-($gap / 2.0 + $hs + min(1, $per - 1) * $pitch)}]

    # name the tail, sink, diode and bleeders, which follow the pair
    set next [expr {2 * $units + 1}]
    set count $lim_in(bleeders)
    set bleeders {}
    for {set k 0} {$k < 2 * $count} {incr k} {
        lappend bleeders ${x}_xm[expr {$next + 3 + $k}]
    }
    stage_around $x $y0 {{} {}} $rows [expr {$xd + $hd}] $xp $band [dict create \
        bleeders [list [lrange $bleeders 0 $count-1] [lrange $bleeders $count end] ${x}_xm[expr {$next + 2}] \
            $lim_in(bleeder)] \
        loads [list [list ${x}_dummy[incr ::dummies] ${x}_xr1 ${x}_xr2 ${x}_dummy[incr ::dummies]] \
            $lim_in(load_w) $lim_in(load_l)] \
        tail [list ${x}_xm$next $lim_in(tail) [expr {$lim_in(sink) / 2}] \
            [list ${x}_xm[expr {$next + 1}]__1 ${x}_xm[expr {$next + 1}]__2]]]
}
