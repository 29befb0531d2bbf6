# PukLogDetect limiting chain layout

# Stage sizes, one line a stage: stage 1 from cells/pld_lim_in.spice, stages 2 to 6 from
# cells/pld_lim.spice at their scale. Widths and lengths are in um, widths per finger.
#   pair     fingers and width of one pair unit, and units a side
#   tail     fingers and width at l = 0.4
#   bleed    fingers and width of one bleeder unit, and units a side, at l = pmos_l
#   load     rppd width and length
#   neutral  cap_cmim side
set stages {
    {pair {10 1.45 20} tail {336 5.0} bleed {2 2.5 4}   pmos_l 0.2 load {10.0 6.85}}
    {pair {12 1.45 4}  tail {168 5.0} bleed {6 3.5 1}   pmos_l 0.2 load {4.0 7.423}  neutral 6.663}
    {pair {10 1.45 4}  tail {140 5.0} bleed {5 3.5 1}   pmos_l 0.2 load {4.0 8.962}  neutral 6.083}
    {pair {8 1.45 4}   tail {112 5.0} bleed {4 3.5 1}   pmos_l 0.2 load {4.0 11.269} neutral 5.441}
    {pair {7 1.45 4}   tail {98 5.0}  bleed {3 4.083 1} pmos_l 0.2 load {4.0 12.918} neutral 5.089}
    {pair {6 1.45 4}   tail {84 5.0}  bleed {3 3.5 1}   pmos_l 0.2 load {4.0 15.115} neutral 4.712}
}

# Bleed branch of every stage: NMOS sink (xm10, xm42) at l = 0.4 and PMOS diode (xm11, xm43)
set bleed_nmos {nf 2 w 5.0}
set bleed_diode {nf 1 w 2.0}

# Tail rows hold at most this many fingers
set tail_row 42

# Trim DAC sizes from cells/pld_dac.spice, in um
#   unit      source unit, 1 to 64 of them a bit
#   ref       reference, 3.75u in 8 fingers drawn as eight array cells of 0.47u
#   switch    steering switch width per finger and fingers, for each bit and the half unit
#   cascode   output cascode width per finger and fingers
#   inverter  local complement NMOS and PMOS widths
set dac_unit {w 0.5 l 8.0}
set dac_ref {w 0.47 l 8.0 cells 8}
set dac_bits {1 2 4 8 16 32 64}
set dac_switch {
    0 {0.3 1} 1 {0.3 1} 2 {0.6 1} 3 {1.25 1} 4 {1.25 2} 5 {2.5 2} 6 {2.5 4} h {0.3 1}
}
set dac_cascode {w 2.5 nf 8}
set dac_inverter {
    0 {0.3 0.6} 1 {0.3 0.6} 2 {0.3 0.6} 3 {0.3 0.6} 4 {0.3 0.6} 5 {0.5 1.0} 6 {1.0 2.0} h {0.3 0.6}
}
set dac_columns 4

# Spine pitch and width
set pitch 1.0
set spine_w 0.4

# Work in the cell folder, so that every gencell is saved beside the top cell
set out build/layout
set top pld_chain
file mkdir $out/mag
set root [pwd]
cd $out/mag
drc off
snap internal

# ------------------------------------------------------------------
# Drawing primitives

proc snapped {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snapped $x1] [snapped $y1] [snapped $x2] [snapped $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place a via between metal n and n + 1. The upper pad meets the minimum area of an
# intermediate layer, the lower one stays within a 0.2 um strap.
proc via {n x y} {
    if {$n == 5} {
        pad metal5 $x $y 0.36
        pad metal6 $x $y 0.82
        pad via5 $x $y 0.31
        return
    }
    set half [expr {$n == 1 ? 0.105 : 0.1}]
    rect metal$n [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
    pad metal[expr {$n + 1}] $x $y 0.2
    pad via$n $x $y 0.1
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
    }
}

# Name an inner net, which the extracted netlist then keeps
proc net_label {name layer x y} {
    box values [snapped $x] [snapped $y] [snapped $x] [snapped $y]
    label $name c $layer
}

proc port_label {name layer x y} {
    box values [snapped $x] [snapped $y] [snapped $x] [snapped $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# ------------------------------------------------------------------
# Kit devices

# Read the rectangles of a saved gencell so that its terminals can be strapped
# A file without magscale counts in 0.01 um lambda, one with "magscale 1 2" in halves of it.
proc shapes {path} {
    set found [dict create]
    set layer ""
    set unit 0.01
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend found $layer [list [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    close $file
    return $found
}

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

# Make a MOS gencell with the gate strap on top, drain vias and no source vias
# Small single-finger switches take their gate on Metal1, because the kit's gate via then
# comes within 0.13 um of the drain via.
proc mos {type w l nf {gate_via 100}} {
    global made top
    set key [list $type $w $l $nf $gate_via]
    if {[info exists made($key)]} {return $made($key)}
    # With one finger and a gate via, the drain via sits at the bottom of its column, to
    # keep it 0.21 um from the gate via.
    set drain_via [expr {$nf == 1 && $gate_via ? "+50" : 100}]
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf topc 1 botc 0 \
        viasrc 0 viadrn $drain_via viagate $gate_via conn_gates 1]
    load $cell
    save $cell
    load $top
    set found [shapes $cell.mag]
    set diffusion {}
    set contacts {}
    foreach layer {ndiff pdiff ndiffc pdiffc} {
        if {[dict exists $found $layer]} {lappend diffusion {*}[dict get $found $layer]}
        if {[string match *c $layer] && [dict exists $found $layer]} {lappend contacts {*}[dict get $found $layer]}
    }
    lassign [extent $diffusion] dx1 dy1 dx2 dy2
    set everything {}
    dict for {layer rects} $found {
        if {$layer ne "checkpaint"} {lappend everything {*}$rects}
    }
    set gate {}
    set drain_metal {}
    foreach r [dict get $found metal2] {
        if {[lindex $r 1] >= $dy2} {lappend gate $r} else {lappend drain_metal $r}
    }
    set gate_vias {}
    foreach r [dict get $found via1] {
        if {[lindex $r 1] >= $dy2} {lappend gate_vias $r}
    }
    set gate_layer 2
    if {$gate_via == 0} {
        set gate_layer 1
        set gate {}
        foreach r [dict get $found metal1] {
            if {[lindex $r 1] >= $dy2} {lappend gate $r}
        }
        set gate_vias [dict get $found polycont]
        lappend gate {*}$gate_vias
    }
    lassign [extent $gate] gx1 full_y1 gx2 full_y2
    lassign [extent $gate_vias] - gy1 - gy2
    set columns {}
    foreach c [lsort -real -index 0 $contacts] {
        set x [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]
        set kind S
        foreach m $drain_metal {
            if {[lindex $m 0] <= $x && $x <= [lindex $m 2]} {set kind D}
        }
        lappend columns [list $x [lindex $c 1] [lindex $c 3] $kind]
    }
    lassign [extent $drain_metal] mx1 my1 mx2 my2
    set middle [expr {($my1 + $my2) / 2.0}]
    set half [expr {min(0.1, ($my2 - $my1) / 2.0)}]
    set made($key) [dict create cell $cell type $type nf $nf gate_layer $gate_layer \
        diffusion [list $dx1 $dy1 $dx2 $dy2] \
        bbox [extent $everything] \
        gate [list $gx1 $gy1 $gx2 $gy2] gate_top $full_y2 \
        strap [list [expr {$middle - $half}] [expr {$middle + $half}]] \
        poly_bottom [lindex [extent [dict get $found poly]] 1] \
        columns $columns]
}

proc gencell {type args} {
    global top
    set cell [magic::gencell_makecell sg13g2::$type {*}$args]
    load $cell
    save $cell
    load $top
    dict create cell $cell found [shapes $cell.mag]
}

# Place a cell with its origin at (x, y) and name the instance
proc put {cell name x y} {
    global top
    load $top
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snapped $x] [snapped $y]
    identify $name
}

# ------------------------------------------------------------------
# Rows of MOS units
#
# A unit is a dict of device, instance name and nets, and once placed its origin. The units
# of a row share one line of poly ends, below which neighbours on one source net share a
# Metal1 source bar. A unit may ask for its own gap to the unit before it.

proc unit {device name gate drain source {kind normal}} {
    dict create device $device name $name gate_net $gate drain_net $drain source_net $source kind $kind
}

proc row_width {units {gap 0.4}} {
    set width 0.0
    foreach unit $units {
        lassign [dict get $unit device bbox] bx1 by1 bx2 by2
        if {$width > 0} {
            set width [expr {$width + ([dict exists $unit gap] ? [dict get $unit gap] : $gap)}]
        }
        set width [expr {$width + $bx2 - $bx1}]
    }
    return $width
}

proc row {units x0 y0 {gap 0.4}} {
    global frame
    lassign $frame left right
    if {$x0 < $left - 0.01 || $x0 + [row_width $units $gap] > $right + 0.01} {
        error "row [dict get [lindex $units 0] name]: [format %.2f [row_width $units $gap]] um does not fit the frame $frame"
    }
    set placed {}
    set x $x0
    foreach unit $units {
        set device [dict get $unit device]
        lassign [dict get $device bbox] bx1 by1 bx2 by2
        if {[llength $placed] > 0} {
            set x [expr {$x + ([dict exists $unit gap] ? [dict get $unit gap] : $gap)}]
        }
        set ux [expr {$x - $bx1}]
        set uy [expr {$y0 + 0.45 - [dict get $device poly_bottom]}]
        put [dict get $device cell] [dict get $unit name] $ux $uy
        dict set unit x $ux
        dict set unit y $uy
        lappend placed $unit
        set x [expr {$x + ($bx2 - $bx1)}]
    }
    strap_row $placed
    return $placed
}

proc at {unit key} {
    set device [dict get $unit device]
    set x [dict get $unit x]
    set y [dict get $unit y]
    switch $key {
        bbox - gate - diffusion {
            lassign [dict get $device $key] a b c d
            return [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
        }
        strap {
            lassign [dict get $device strap] a b
            return [list [expr {$a + $y}] [expr {$b + $y}]]
        }
        poly_bottom {
            return [expr {[dict get $device poly_bottom] + $y}]
        }
        columns {
            set result {}
            foreach c [dict get $device columns] {
                lassign $c cx cy1 cy2 kind
                lappend result [list [expr {$cx + $x}] [expr {$cy1 + $y}] [expr {$cy2 + $y}] $kind]
            }
            return $result
        }
    }
}

proc source_bar {unit} {
    set top [expr {[at $unit poly_bottom] - 0.12}]
    list [expr {$top - 0.3}] $top
}

# Strap every unit: drain columns on Metal2, source columns down to the Metal1 bar.
# A dummy has its drain and gate on the source bar too, and a diode its gate on its drain.
proc strap_row {units} {
    set run [list [lindex $units 0]]
    foreach unit [concat [lrange $units 1 end] [list {}]] {
        set last [lindex $run end]
        if {$unit ne {} && [dict get $unit source_net] eq [dict get $last source_net]} {
            lappend run $unit
            continue
        }
        lassign [source_bar [lindex $run 0]] sy1 sy2
        lassign [at [lindex $run 0] bbox] x1
        lassign [at $last bbox] - - x2
        rect metal1 $x1 $sy1 $x2 $sy2
        set run [list $unit]
    }
    foreach unit $units {
        set kind [dict get $unit kind]
        lassign [at $unit strap] ty1 ty2
        lassign [at $unit gate] gx1 gy1 gx2 gy2
        lassign [source_bar $unit] sy1 sy2
        set drains {}
        foreach c [at $unit columns] {
            lassign $c cx cy1 cy2 type
            if {$type eq "D"} {lappend drains $cx}
            if {$type eq "S" || $kind eq "dummy"} {
                rect metal1 [expr {$cx - 0.08}] $sy2 [expr {$cx + 0.08}] [expr {$cy1 + 0.02}]
            }
        }
        rect metal2 [expr {[lindex $drains 0] - 0.1}] $ty1 [expr {[lindex $drains end] + 0.1}] $ty2
        if {[dict get $unit device gate_layer] == 1} {
            # The kit's drain contact of a narrow finger holds less Metal1 than M1.d asks
            foreach c [at $unit columns] {
                lassign $c cx cy1 cy2 type
                if {$type eq "D"} {
                    rect metal1 [expr {$cx - 0.15}] [expr {$cy1 - 0.12}] [expr {$cx + 0.15}] $cy2
                }
            }
        }
        if {$kind ne "normal"} {
            set cx [expr {[lindex $drains 0] - 0.1}]
            set gate_top [expr {[dict get $unit device gate_top] + [dict get $unit y]}]
            rect metal2 $cx $ty1 [expr {max($cx + 0.2, $gx1 + 0.4)}] $gate_top
        }
    }
    foreach left [lrange $units 0 end-1] right [lrange $units 1 end] {
        lassign [at $left gate] lx1 ly1 lx2 ly2
        lassign [at $right gate] rx1 ry1 rx2 ry2
        set layers [list [dict get $left device gate_layer] [dict get $right device gate_layer]]
        if {[dict get $left gate_net] eq [dict get $right gate_net] && $layers eq {2 2}} {
            if {min($ly2, $ry2) - max($ly1, $ry1) >= 0.2} {
                rect metal2 $lx2 [expr {max($ly1, $ry1)}] $rx1 [expr {min($ly2, $ry2)}]
            } else {
                # Gates of unequal width: step through the middle of the gap
                set xm [expr {($lx2 + $rx1) / 2.0}]
                rect metal2 $lx2 $ly1 [expr {$xm + 0.1}] $ly2
                rect metal2 [expr {$xm - 0.1}] $ry1 $rx1 $ry2
                rect metal2 [expr {$xm - 0.1}] [expr {min($ly1, $ry1)}] [expr {$xm + 0.1}] [expr {max($ly2, $ry2)}]
            }
        }
        if {[dict get $left drain_net] eq [dict get $right drain_net] && $layers eq {2 2}} {
            lassign [at $left strap] ty1 ty2
            set lx [lindex [lsearch -inline -all -index 3 [at $left columns] D] end 0]
            set rx [lindex [lsearch -inline -all -index 3 [at $right columns] D] 0 0]
            rect metal2 $lx $ty1 $rx $ty2
        }
    }
}

# Run a row terminal to a spine: up to Metal4 beside the unit, across, and down to the Metal3 spine
proc to_spine {x y from spine} {
    stack $x $y $from 4
    hwire metal4 $y $x $spine 0.3
    via 3 $spine $y
}

proc gate_to {unit side spine} {
    lassign [at $unit gate] gx1 gy1 gx2 gy2
    set x [expr {$side eq "left" ? $gx1 + 0.25 : $gx2 - 0.25}]
    to_spine $x [expr {($gy1 + $gy2) / 2.0}] 2 $spine
}

proc drain_to {unit side spine} {
    lassign [at $unit strap] ty1 ty2
    set drains {}
    foreach c [at $unit columns] {
        if {[lindex $c 3] eq "D"} {lappend drains [lindex $c 0]}
    }
    set x [lindex $drains [expr {$side eq "left" ? 0 : "end"}]]
    to_spine $x [expr {($ty1 + $ty2) / 2.0}] 2 $spine
}

proc source_to {unit side spine} {
    lassign [source_bar $unit] sy1 sy2
    lassign [at $unit bbox] bx1 - bx2
    set x [expr {$side eq "left" ? $bx1 + 0.25 : $bx2 - 0.25}]
    to_spine $x [expr {($sy1 + $sy2) / 2.0}] 1 $spine
}

# Height of a row from the bottom of its source bar, with room to the next row
proc row_height {devices} {
    set height 0
    foreach device $devices {
        lassign [dict get $device bbox] bx1 by1 bx2 by2
        set height [expr {max($height, $by2 - [dict get $device poly_bottom] + 0.45 + 0.4)}]
    }
    return $height
}

# Substrate tie strip on Metal1, run to the vss spines
proc ptap_strip {x1 x2 y xs} {
    rect psc [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    rect psd [expr {$x1 + 0.03}] [expr {$y - 0.17}] [expr {$x2 - 0.03}] [expr {$y + 0.17}]
    foreach x $xs {
        hwire metal1 $y [expr {min($x, $x1)}] [expr {max($x, $x2)}] 0.3
        stack $x $y 1 3
    }
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc ntap_strip {x1 x2 y xs} {
    rect nsc [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    rect nsd [expr {$x1 + 0.03}] [expr {$y - 0.17}] [expr {$x2 - 0.03}] [expr {$y + 0.17}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    foreach x $xs {
        hwire metal1 $y [expr {min($x, $x1)}] [expr {max($x, $x2)}] 0.3
        stack $x $y 1 3
    }
}

# ------------------------------------------------------------------
# Stages
#
# Spines are vertical Metal3 lines beside the rows, numbered outwards from the row area:
# 1 tail, 2 vss, 3 and 4 the stage input and output (alternating from stage to stage so that
# each output runs straight on as the next input), 5 vtail on the left and bleed on the right,
# 6 vdd. Each pair half takes its gate from one side and gives its drain to the other, so the
# left spines carry only the p nets and the right spines only the n nets. Wiring between a
# stage input and its inverted output, which the neutralisation would not cancel, stays
# within the pair units.

proc spine {side position} {
    global frame pitch
    lassign $frame left right
    if {$side eq "left"} {
        return [expr {$left - $position * $pitch}]
    }
    expr {$right + $position * $pitch}
}

proc other {side} {
    expr {$side eq "left" ? "right" : "left"}
}

# Remember the y extent that a spine must cover
proc reach {key y} {
    global spans
    if {![dict exists $spans $key]} {
        dict set spans $key [list $y $y]
    }
    lassign [dict get $spans $key] low high
    dict set spans $key [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

proc ptap_row {y} {
    global frame
    lassign $frame left right
    ptap_strip $left $right $y [list [spine left 2] [spine right 2]]
}

# Draw one limiting stage from y0 upwards and return the top.
# spec holds prefix, nets (inp inn outp outn), in_position, out_position and the devices
# and instance names.
proc stage {spec y0} {
    global frame spans spine_w
    set spans [dict create]
    set prefix [dict get $spec prefix]
    dict with spec {}
    lassign $frame left right
    set centre [expr {($left + $right) / 2.0}]
    set in(left) $inp
    set in(right) $inn
    set out(left) $outp
    set out(right) $outn
    set tail ${prefix}_tail
    set bleed ${prefix}_bleed

    # substrate tie under the tail
    set y [expr {$y0 + 0.6}]
    ptap_row $y
    set y [expr {$y + 0.8}]

    # tail rows
    set count 0
    foreach device $tail_rows {
        set units [list [unit $device ${tail_name}__$count vtail $tail vss]]
        set x [expr {$centre - [row_width $units] / 2.0}]
        set placed [lindex [row $units $x $y] 0]
        gate_to $placed left [spine left 5]
        foreach side {left right} {
            drain_to $placed $side [spine $side 1]
            source_to $placed $side [spine $side 2]
            reach tail_$side [lindex [at $placed strap] 0]
        }
        set y [expr {$y + [row_height [list $device]]}]
        incr count
        if {$count % 4 == 0} {
            ptap_row [expr {$y + 0.2}]
            set y [expr {$y + 1.0}]
        }
    }

    # bleed branch sink
    set units [list [unit $bleed_nmos $bleed_name vtail $bleed vss]]
    set placed [lindex [row $units [expr {$right - [row_width $units]}] $y] 0]
    gate_to $placed left [spine left 5]
    drain_to $placed right [spine right 5]
    reach bleed [lindex [at $placed strap] 0]
    foreach side {left right} {
        source_to $placed $side [spine $side 2]
    }
    set y [expr {$y + [row_height [list $bleed_nmos]]}]
    ptap_row [expr {$y + 0.2}]
    set y [expr {$y + 1.0}]

    # input pair, common-centroid rows between dummy rows
    set names(A) $names_a
    set names(B) $names_b
    set per_row [expr {[llength $names_a] * 2 / [llength $pattern]}]
    foreach kind [list dummy {*}$pattern dummy] {
        set units {}
        if {$kind eq "dummy"} {
            set units [list [unit $pair_dummy ${prefix}_dummy_[incr ::dummies] $tail $tail $tail dummy]]
            for {set i 0} {$i < $per_row} {incr i} {
                lappend units [unit $pair ${prefix}_dummy_[incr ::dummies] $tail $tail $tail dummy]
            }
            lappend units [unit $pair_dummy ${prefix}_dummy_[incr ::dummies] $tail $tail $tail dummy]
        } else {
            set gate [expr {$kind eq "A" ? $inp : $inn}]
            set drain [expr {$kind eq "A" ? $outn : $outp}]
            lappend units [unit $pair_dummy ${prefix}_dummy_[incr ::dummies] $tail $tail $tail dummy]
            for {set i 0} {$i < $per_row} {incr i} {
                set names($kind) [lassign $names($kind) name]
                lappend units [unit $pair $name $gate $drain $tail]
            }
            lappend units [unit $pair_dummy ${prefix}_dummy_[incr ::dummies] $tail $tail $tail dummy]
        }
        set x [expr {$centre - [row_width $units] / 2.0}]
        set placed [row $units $x $y]
        foreach side {left right} {
            set end [lindex $placed [expr {$side eq "left" ? 0 : "end"}]]
            source_to $end $side [spine $side 1]
            reach tail_$side [lindex [source_bar $end] 0]
        }
        if {$kind ne "dummy"} {
            set side [expr {$kind eq "A" ? "left" : "right"}]
            set end [lindex $placed [expr {$side eq "left" ? 1 : "end-1"}]]
            gate_to $end $side [spine $side $in_position]
            reach in_$side [lindex [at $end gate] 1]
            set side [other $side]
            set end [lindex $placed [expr {$side eq "left" ? 1 : "end-1"}]]
            drain_to $end $side [spine $side $out_position]
            reach out_$side [lindex [at $end strap] 0]
        }
        set y [expr {$y + [row_height [list $pair $pair_dummy]]}]
    }
    ptap_row [expr {$y + 0.2}]
    set y [expr {$y + 1.2}]

    # neutralisation capacitors, top plate on the input, each beside its own spines
    if {[info exists neutral]} {
        set half [expr {[lindex [dict get $neutral bbox] 3]}]
        set y_cap [expr {$y + $half + 0.5}]
        foreach {name side} [list $c1_name left $c2_name right] {
            set x_cap [expr {$side eq "left" ? $centre - $half - 2.0 : $centre + $half + 2.0}]
            put [dict get $neutral cell] $name $x_cap $y_cap
            set y_bottom [expr {$y_cap - 1.5}]
            set to_out [spine $side $out_position]
            hwire metal5 $y_bottom $x_cap $to_out 1.0
            stack $to_out $y_bottom 3 5
            set y_top [expr {$y_cap + 1.5}]
            set to_in [spine $side $in_position]
            hwire metal6 $y_top $x_cap $to_in 1.64
            stack $to_in $y_top 3 6
            reach out_$side $y_bottom
            reach in_$side $y_top
        }
        set y [expr {$y_cap + $half + 1.0}]
    }

    # bleeders in an NWell, the diode between the two halves
    set units {}
    foreach name $bleed_p {
        lappend units [unit $bleeder $name $bleed $outp vdd]
    }
    lappend units [unit $diode $diode_name $bleed $bleed vdd diode]
    foreach name $bleed_n {
        lappend units [unit $bleeder $name $bleed $outn vdd]
    }
    set x [expr {$centre - [row_width $units 1.4] / 2.0}]
    set y [expr {$y + 0.4}]
    set placed [row $units $x $y 1.4]
    set first [lindex $placed 0]
    set last [lindex $placed end]
    drain_to $first left [spine left $out_position]
    drain_to $last right [spine right $out_position]
    gate_to $last right [spine right 5]
    reach bleed [lindex [at $last gate] 1]
    foreach side {left right} {
        source_to [expr {$side eq "left" ? $first : $last}] $side [spine $side 6]
        reach out_$side [lindex [at $first strap] 0]
    }
    lassign [at $first bbox] wx1 wy1
    lassign [at $last bbox] - - wx2 wy2
    set y_tap [expr {$wy2 + 0.5}]
    ntap_strip $wx1 $wx2 $y_tap [list [spine left 6] [spine right 6]]
    lassign [source_bar $first] sy1
    rect nwell [expr {$wx1 - 0.4}] [expr {$sy1 - 0.4}] [expr {$wx2 + 0.4}] [expr {$y_tap + 0.6}]
    set y [expr {$y_tap + 1.4}]

    # loads from vdd to each output
    lassign [dict get $load bbox] lx1 ly1 lx2 ly2
    set y_load [expr {$y - $ly1}]
    foreach side {left right} {
        set name [expr {$side eq "left" ? $rp_name : $rn_name}]
        set x_load [expr {$side eq "left" ? $left + 1.0 - $lx1 : $right - 1.0 - $lx2}]
        put [dict get $load cell] $name $x_load $y_load
        set y_bottom [expr {$y_load + [dict get $load bottom]}]
        set y_top [expr {$y_load + [dict get $load top]}]
        set x_pin [expr {$side eq "left" ? $x_load - 0.5 : $x_load + 0.5}]
        to_spine $x_pin $y_bottom 2 [spine $side $out_position]
        to_spine $x_pin $y_top 2 [spine $side 6]
        reach out_$side $y_top
    }
    set y [expr {$y_load + $ly2 + 0.8}]

    # spines
    foreach side {left right} {
        lassign [dict get $spans in_$side] low high
        vwire metal3 [spine $side $in_position] $y0 [expr {$high + 0.5}] $spine_w
        lassign [dict get $spans out_$side] low high
        if {[info exists out_from]} {set low $out_from}
        vwire metal3 [spine $side $out_position] [expr {$low - 0.5}] $y $spine_w
        lassign [dict get $spans tail_$side] low high
        vwire metal3 [spine $side 1] [expr {$low - 0.3}] [expr {$high + 0.5}] $spine_w
    }
    net_label ${prefix}_tail metal3 [spine left 1] $low
    lassign [dict get $spans bleed] low high
    vwire metal3 [spine right 5] [expr {$low - 0.3}] [expr {$high + 0.3}] $spine_w
    net_label ${prefix}_bleed metal3 [spine right 5] $low
    return $y
}

proc rppd {w l} {
    set made [gencell rppd w $w l $l bar 0 guard 0]
    set found [dict get $made found]
    set terminals [lsort -real -index 1 [dict get $found metal2]]
    set everything {}
    dict for {layer rects} $found {
        if {$layer ne "checkpaint"} {lappend everything {*}$rects}
    }
    lassign [extent [lrange $terminals 0 1]] - b1 - b2
    lassign [extent [lrange $terminals end-1 end]] - t1 - t2
    dict create cell [dict get $made cell] bbox [extent $everything] \
        bottom [expr {($b1 + $b2) / 2.0}] top [expr {($t1 + $t2) / 2.0}]
}

proc cmim {side} {
    set made [gencell cap_cmim w $side l $side]
    dict create cell [dict get $made cell] bbox [extent [dict get $made found metal5]]
}

# Split a tail into rows of at most tail_row fingers
proc tail_devices {w l fingers} {
    global tail_row
    set devices {}
    while {$fingers > 0} {
        set nf [expr {min($fingers, $tail_row)}]
        lappend devices [mos sg13_lv_nmos $w $l $nf]
        incr fingers -$nf
    }
    return $devices
}

proc names {prefix from to} {
    set result {}
    for {set i $from} {$i <= $to} {incr i} {
        lappend result ${prefix}_xm$i
    }
    return $result
}

# ------------------------------------------------------------------
# Trim DAC
#
# The unit sources, the reference and the balance and half units share one array of
# 0.5u/8u cells, ringed by dummies. Cells of one net are placed in pairs that mirror through
# the centre, so every net has its centroid there. Each array column carries one Metal3
# track for every net that it holds, and the tracks end on Metal4 buses above the array.
# The switches, cascodes and local inverters sit in two rows above, with drops on Metal5
# down to the array buses and on Metal3 or Metal5 to the trim buses between the rows.

# Run a terminal to a Metal4 bus on a vertical Metal3 or Metal5 drop
proc drop {access layer bus_y} {
    lassign $access x y from
    stack $x $y $from $layer
    vwire metal$layer $x $y $bus_y 0.3
    via [expr {$layer == 3 ? 3 : 4}] $x $bus_y
}

proc gate_access {unit} {
    lassign [at $unit gate] gx1 gy1 gx2 gy2
    set y [expr {($gy1 + $gy2) / 2.0}]
    if {[dict get $unit device nf] > 1} {
        return [list [expr {$gx2 - 0.25}] $y 2]
    }
    lassign [at $unit bbox] - - bx2
    set x [expr {$bx2 + 0.7}]
    set layer [dict get $unit device gate_layer]
    rect metal$layer $gx2 $gy1 [expr {$x + 0.15}] $gy2
    list $x $y $layer
}

# A narrow finger's drain column gets a Metal2 pad of the minimum area
proc drain_access {unit} {
    lassign [at $unit strap] ty1 ty2
    set y [expr {($ty1 + $ty2) / 2.0}]
    foreach c [at $unit columns] {
        if {[lindex $c 3] eq "D"} {
            set x [lindex $c 0]
            if {[dict get $unit device gate_layer] == 1} {
                pad metal2 $x $y 0.2
            }
            return [list $x $y 2]
        }
    }
}

proc source_access {unit side} {
    lassign [source_bar $unit] sy1 sy2
    lassign [at $unit bbox] bx1 - bx2
    if {$side eq "left"} {
        set x [expr {$bx1 - 0.7}]
        rect metal1 [expr {$x - 0.15}] $sy1 $bx1 $sy2
    } else {
        set x [expr {$bx2 + 0.7}]
        rect metal1 $bx2 $sy1 [expr {$x + 0.15}] $sy2
    }
    list $x [expr {($sy1 + $sy2) / 2.0}] 1
}

# Assign array cells to nets: the singles on the four centre cells, then mirrored pairs from
# the centre outwards, each pair to the net furthest behind its share
proc dac_plan {rows columns singles pairs} {
    set centre_r [expr {($rows - 1) / 2.0}]
    set centre_c [expr {($columns - 1) / 2.0}]
    set halves {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {$r * $columns + $c < ($rows - 1 - $r) * $columns + ($columns - 1 - $c)} {
                lappend halves [list [expr {hypot(($r - $centre_r) * 2.1, ($c - $centre_c) * 10.0)}] $r $c]
            }
        }
    }
    set halves [lsort -real -index 0 $halves]
    set plan [dict create]
    set centre {}
    foreach half [lrange $halves 0 1] {
        lassign $half - r c
        lappend centre $r,$c [expr {$rows - 1 - $r}],[expr {$columns - 1 - $c}]
    }
    foreach cell $centre net [list {*}$singles dummy] {
        dict set plan $cell $net
    }
    set placed [dict create]
    dict for {net count} $pairs {
        dict set placed $net 0
    }
    foreach half [lrange $halves 2 end] {
        lassign $half - r c
        set pick dummy
        set lowest 1.0
        dict for {net count} $pairs {
            set share [expr {double([dict get $placed $net]) / $count}]
            if {$share < $lowest} {
                set lowest $share
                set pick $net
            }
        }
        if {$pick ne "dummy"} {
            dict incr placed $pick
        }
        dict set plan $r,$c $pick
        dict set plan [expr {$rows - 1 - $r}],[expr {$columns - 1 - $c}] $pick
    }
    dict for {net count} $pairs {
        if {[dict get $placed $net] != $count} {
            error "dac_plan: $net got [dict get $placed $net] of $count pairs"
        }
    }
    return $plan
}

# Draw the DAC from y0 upwards in the current frame and return the top.
# The cascode drains end on the out spines (position 3), which the chain carries up to stage 1.
proc dac {y0 rows columns} {
    global frame dac_unit dac_ref dac_bits dac_switch dac_cascode dac_inverter spine_w
    lassign $frame left right
    set centre [expr {($left + $right) / 2.0}]
    set unit [mos sg13_lv_nmos [dict get $dac_unit w] [dict get $dac_unit l] 1]
    set ref [mos sg13_lv_nmos [dict get $dac_ref w] [dict get $dac_ref l] 1]
    set pairs [dict create]
    foreach bit {6 5 4 3 2 1} {
        dict set pairs xdac_src$bit [expr {[lindex $dac_bits $bit] / 2}]
    }
    dict set pairs idac [expr {[dict get $dac_ref cells] / 2}]
    set plan [dac_plan $rows $columns {xdac_src0 xdac_sumn xdac_srch} $pairs]
    set instance [dict create idac xdac_xref xdac_sumn xdac_xsrcb xdac_srch xdac_xsrch]
    for {set bit 0} {$bit < 7} {incr bit} {
        dict set instance xdac_src$bit xdac_xsrc$bit
    }
    set nets {xdac_src0 xdac_src1 xdac_src2 xdac_src3 xdac_src4 xdac_src5 xdac_src6 xdac_srch xdac_sumn idac}
    set parts [dict create]
    set tracks [dict create]

    set y [expr {$y0 + 0.6}]
    ptap_row $y
    set y [expr {$y + 0.8}]

    # array, with a dummy row above and below
    for {set r -1} {$r <= $rows} {incr r} {
        set units [list [unit $unit xdac_dummy_[incr ::dummies] vss vss vss dummy]]
        for {set c 0} {$c < $columns} {incr c} {
            set net [expr {$r < 0 || $r == $rows ? "dummy" : [dict get $plan $r,$c]}]
            if {$net eq "dummy"} {
                lappend units [unit $unit xdac_dummy_[incr ::dummies] vss vss vss dummy]
                continue
            }
            set name [dict get $instance $net]
            dict incr parts $name
            set device [expr {$net eq "idac" ? $ref : $unit}]
            lappend units [unit $device ${name}__[dict get $parts $name] idac $net vss]
        }
        lappend units [unit $unit xdac_dummy_[incr ::dummies] vss vss vss dummy]
        set x [expr {$centre - [row_width $units 1.4] / 2.0}]
        set placed [row $units $x $y 1.4]
        foreach side {left right} {
            source_to [lindex $placed [expr {$side eq "left" ? 0 : "end"}]] $side [spine $side 2]
        }
        # Tie the gates at both ends, so that one spare cell inside a row leaves no part floating
        set real {}
        foreach cell $placed {
            if {[dict get $cell kind] eq "normal"} {lappend real $cell}
        }
        if {[llength $real] > 0} {
            gate_to [lindex $real 0] left [spine left 1]
            gate_to [lindex $real end] right [spine right 1]
            set segments 0
            set previous dummy
            foreach cell [lrange $placed 1 end-1] {
                set kind [dict get $cell kind]
                if {$kind eq "normal" && $previous ne "normal"} {incr segments}
                set previous $kind
            }
            if {$segments > 2} {
                error "dac: row $r has a gate segment that reaches neither end"
            }
        }
        for {set c 0} {$c < $columns} {incr c} {
            set cell [lindex $placed [expr {$c + 1}]]
            set net [dict get $cell drain_net]
            if {$net eq "vss"} continue
            lassign [at $cell bbox] bx1 - bx2
            set x_track [expr {($bx1 + $bx2) / 2.0 - 2.7 + 0.6 * [lsearch $nets $net]}]
            lassign [drain_access $cell] x_drain y_drain
            lassign [at $cell strap] ty1 ty2
            rect metal2 [expr {$x_drain - 0.1}] $ty1 [expr {$x_track + 0.1}] $ty2
            via 2 $x_track $y_drain
            set key $c,$net
            if {![dict exists $tracks $key]} {
                dict set tracks $key [list $x_track $y_drain]
            }
        }
        set y [expr {$y + [row_height [list $unit $ref]]}]
        if {($r + 2) % 6 == 0} {
            ptap_row [expr {$y + 0.2}]
            set y [expr {$y + 1.0}]
        }
    }

    # buses above the array
    set y [expr {$y + 0.8}]
    set buses [dict create]
    foreach net [list {*}$nets xdac_sump vdd vss] {
        dict set buses $net $y
        set y [expr {$y + 0.8}]
    }
    dict for {key track} $tracks {
        lassign $track x_track y_low
        set y_bus [dict get $buses [lindex [split $key ,] 1]]
        vwire metal3 $x_track $y_low $y_bus 0.3
        via 3 $x_track $y_bus
    }
    dict for {net y_bus} $buses {
        set x1 [expr {$left - 0.5}]
        set x2 [expr {$right + 0.5}]
        switch $net {
            idac {set x1 [spine left 1]; set x2 [spine right 1]}
            vss {set x1 [spine left 2]; set x2 [spine right 2]}
            vdd {set x1 [spine left 6]; set x2 [spine right 6]}
        }
        hwire metal4 $y_bus $x1 $x2 0.3
        foreach x [list $x1 $x2] {
            if {$x < $left - 0.6 || $x > $right + 0.6} {via 3 $x $y_bus}
        }
        if {[string match xdac_* $net]} {
            net_label $net metal4 [expr {$left - 0.3}] $y_bus
        }
    }
    set y_idac [dict get $buses idac]
    foreach side {left right} {
        vwire metal3 [spine $side 1] [expr {$y0 + 1.0}] [expr {$y_idac + 0.3}] $spine_w
    }
    port_label idac metal3 [spine left 1] [expr {$y0 + 1.2}]
    set y [expr {$y + 0.6}]
    ptap_row $y
    set y [expr {$y + 0.8}]

    # switches and cascodes, each pair of switches on one source bar
    set cascode [mos sg13_lv_nmos [dict get $dac_cascode w] 0.13 [dict get $dac_cascode nf]]
    set lower [list [unit $cascode xdac_xcasp vdd o1p xdac_sump]]
    set upper {}
    set nmos {}
    foreach bit {6 5 4 3 2 1 0 h} {
        lassign [dict get $dac_switch $bit] w nf
        set switch [mos sg13_lv_nmos $w 0.13 $nf [expr {$nf > 1 ? 100 : 0}]]
        lassign [dict get $dac_inverter $bit] wn wp
        set trim [expr {$bit eq "h" ? "half" : "t$bit"}]
        set complement xdac_${trim}b
        if {$bit eq "h"} {
            lappend lower [unit $switch xdac_xswhn half xdac_sumn xdac_srch]
            lappend lower [dict replace [unit $switch xdac_xswhd $complement vdd xdac_srch] gap 1.3]
        } else {
            lappend lower [unit $switch xdac_xswp$bit $trim xdac_sump xdac_src$bit]
            lappend lower [dict replace [unit $switch xdac_xswn$bit $complement xdac_sumn xdac_src$bit] gap 1.3]
        }
        lappend upper [unit [mos sg13_lv_pmos $wp 0.13 1 0] xdac_xinvp$bit $trim $complement vdd]
        set nmos [linsert $nmos 0 [unit [mos sg13_lv_nmos $wn 0.13 1 0] xdac_xinvn$bit $trim $complement vss]]
    }
    lappend lower [unit $cascode xdac_xcasn vdd o1n xdac_sumn]
    set devices {}
    foreach u $lower {lappend devices [dict get $u device]}
    set x [expr {$centre - [row_width $lower 2.2] / 2.0}]
    set placed [row $lower $x $y 2.2]
    set y_row [expr {$y + [row_height $devices]}]

    # trim buses between the rows
    set y [expr {$y_row + 0.8}]
    set trims {}
    foreach bit {0 1 2 3 4 5 6 h} {
        set trim [expr {$bit eq "h" ? "half" : "t$bit"}]
        lappend trims $trim xdac_${trim}b
    }
    foreach net $trims {
        dict set buses $net $y
        hwire metal4 $y [expr {$left - 0.5}] [expr {$right + 0.5}] 0.3
        if {[string match xdac_* $net]} {
            net_label $net metal4 [expr {$left - 0.3}] $y
        } else {
            port_label $net metal4 [expr {$left - 0.3}] $y
        }
        set y [expr {$y + 0.8}]
    }

    # drops from the switch row: gates up on Metal3, the rest down on Metal5
    set previous ""
    foreach u $placed {
        set name [dict get $u name]
        set source [dict get $u source_net]
        if {$name in {xdac_xcasn xdac_xcasp}} {
            set side [expr {$name eq "xdac_xcasp" ? "left" : "right"}]
            drain_to $u $side [spine $side 3]
            drop [gate_access $u] 5 [dict get $buses vdd]
            drop [source_access $u $side] 5 [dict get $buses $source]
        } else {
            drop [gate_access $u] 3 [dict get $buses [dict get $u gate_net]]
            drop [drain_access $u] 5 [dict get $buses [dict get $u drain_net]]
            if {$source ne $previous} {
                drop [source_access $u left] 5 [dict get $buses $source]
            }
        }
        set previous $source
    }

    # local inverters, PMOS in an NWell on the left and NMOS on the right, dropping on Metal5
    set inverters [concat $upper [list [dict replace [lindex $nmos 0] gap 2.4]] [lrange $nmos 1 end]]
    set devices {}
    foreach u $inverters {lappend devices [dict get $u device]}
    set y [expr {$y + 0.6}]
    set x [expr {$centre - [row_width $inverters 1.8] / 2.0}]
    set placed [row $inverters $x $y 1.8]
    foreach u $placed {
        drop [gate_access $u] 5 [dict get $buses [dict get $u gate_net]]
        drop [drain_access $u] 5 [dict get $buses [dict get $u drain_net]]
    }
    set pmos [lrange $placed 0 [expr {[llength $upper] - 1}]]
    set nmos [lrange $placed [llength $upper] end]
    source_to [lindex $pmos 0] left [spine left 6]
    source_to [lindex $nmos end] right [spine right 2]
    lassign [at [lindex $pmos 0] bbox] wx1 wy1
    lassign [at [lindex $pmos end] bbox] - - wx2
    lassign [at [lindex $nmos 0] bbox] nx1
    lassign [at [lindex $nmos end] bbox] - - nx2
    set wy2 [expr {$y + [row_height $devices] - 0.4}]
    set y_tap [expr {$wy2 + 0.5}]
    ntap_strip $wx1 [expr {$wx2 + 0.7}] $y_tap [list [spine left 6]]
    ptap_strip $nx1 $nx2 $y_tap [list [spine right 2]]
    lassign [source_bar [lindex $pmos 0]] sy1
    rect nwell [expr {$wx1 - 0.4}] [expr {$sy1 - 0.4}] [expr {$wx2 + 1.1}] [expr {$y_tap + 0.6}]
    set y [expr {$y_tap + 1.2}]

    foreach side {left right} {
        foreach position {2 6} {
            vwire metal3 [spine $side $position] $y0 $y $spine_w
        }
        vwire metal3 [spine $side 3] [expr {$y_row - 2.0}] $y $spine_w
    }
    return $y
}

# ------------------------------------------------------------------
# Chain

set dummies 0
load $top
set specs {}

# stage specifications
set index 1
foreach sizes $stages {
    dict with sizes {}
    lassign $pair nf w units
    lassign $tail tail_nf tail_w
    lassign $bleed bleed_nf bleed_w bleed_units
    lassign $load load_w load_l
    set prefix x$index
    set previous [expr {$index - 1}]
    set spec [dict create prefix $prefix \
        inp [expr {$index == 1 ? "inp" : "o${previous}p"}] inn [expr {$index == 1 ? "inn" : "o${previous}n"}] \
        outp o${index}p outn o${index}n \
        tail_rows [tail_devices $tail_w 0.4 $tail_nf] \
        bleed_nmos [mos sg13_lv_nmos [dict get $bleed_nmos w] 0.4 [dict get $bleed_nmos nf]] \
        pair [mos sg13_lv_nmos $w 0.13 $nf] pair_dummy [mos sg13_lv_nmos $w 0.13 2] \
        bleeder [mos sg13_lv_pmos $bleed_w $pmos_l $bleed_nf] \
        diode [mos sg13_lv_pmos [dict get $bleed_diode w] $pmos_l [dict get $bleed_diode nf]] \
        load [rppd $load_w $load_l]]

    # Instance names follow the two schematics
    if {$index == 1} {
        dict set spec names_a [names x1 1 $units]
        dict set spec names_b [names x1 [expr {$units + 1}] [expr {2 * $units}]]
        set next [expr {2 * $units + 1}]
        dict set spec tail_name x1_xm$next
        dict set spec bleed_name x1_xm[incr next]
        dict set spec diode_name x1_xm[incr next]
        dict set spec bleed_p [names x1 [incr next] [expr {$next + $bleed_units - 1}]]
        incr next $bleed_units
        dict set spec bleed_n [names x1 $next [expr {$next + $bleed_units - 1}]]
        dict set spec pattern {A B B A B A A B}
    } else {
        dict set spec names_a [names $prefix 1 4]
        dict set spec names_b [names $prefix 5 8]
        dict set spec tail_name ${prefix}_xm9
        dict set spec bleed_name ${prefix}_xm10
        dict set spec diode_name ${prefix}_xm11
        dict set spec bleed_p ${prefix}_xm12
        dict set spec bleed_n ${prefix}_xm13
        dict set spec pattern {A B B A}
        dict set spec neutral [cmim $neutral]
        dict set spec c1_name ${prefix}_xc1
        dict set spec c2_name ${prefix}_xc2
    }
    dict set spec rp_name ${prefix}_xr1
    dict set spec rn_name ${prefix}_xr2
    lappend specs $spec
    unset -nocomplain neutral
    incr index
}

# Take the row area from the widest stage row
set width 0
foreach spec $specs {
    foreach device [dict get $spec tail_rows] {
        set width [expr {max($width, [row_width [list [unit $device a g d s]]])}]
    }
    set pair_row [list [unit [dict get $spec pair_dummy] a g d s]]
    set per_row [expr {[llength [dict get $spec names_a]] * 2 / [llength [dict get $spec pattern]]}]
    for {set i 0} {$i < $per_row} {incr i} {
        lappend pair_row [unit [dict get $spec pair] a g d s]
    }
    lappend pair_row [unit [dict get $spec pair_dummy] a g d s]
    set width [expr {max($width, [row_width $pair_row])}]
}
set half_width [expr {$width / 2.0 + 0.6}]
set chain_frame [list [expr {-$half_width}] $half_width]

# DAC below stage 1, in a frame of its own
# The array takes its columns and a dummy column each side, and an even number of rows
# that holds every cell and the spare centre cell.
set cell_width [expr {2 * [lindex [dict get [mos sg13_lv_nmos [dict get $dac_unit w] [dict get $dac_unit l] 1] bbox] 2]}]
set dac_width [expr {($dac_columns + 2) * ($cell_width + 1.4) + 2.0}]
set frame [list [expr {-$dac_width / 2.0}] [expr {$dac_width / 2.0}]]
set dac_frame $frame
set dac_cells [expr {[tcl::mathop::+ {*}$dac_bits] + 2 + [dict get $dac_ref cells] + 1}]
set dac_rows [expr {2 * int(ceil($dac_cells / (2.0 * $dac_columns)))}]
set y [dac 0 $dac_rows $dac_columns]

# join the DAC spines to the chain spines
set frame $chain_frame
set y_dac $y
set y [expr {$y + 0.5}]
foreach {position from} {3 3 2 2 6 6} {
    foreach side {left right} {
        set frame $dac_frame
        set x_dac [spine $side $from]
        set frame $chain_frame
        set x_chain [spine $side $position]
        vwire metal3 $x_dac [expr {$y_dac - 0.5}] $y $spine_w
        hwire metal4 $y $x_dac $x_chain 0.6
        via 3 $x_dac $y
        via 3 $x_chain $y
    }
    set y [expr {$y + 1.0}]
}
set y_chain $y

# stages, each output spine running on as the next stage's input
set in_position 4
set out_position 3
set out_from [expr {$y_chain - 3.0}]
foreach spec $specs {
    dict set spec in_position $in_position
    dict set spec out_position $out_position
    if {[info exists out_from]} {
        dict set spec out_from $out_from
        unset out_from
    }
    set bottom $y
    set y [stage $spec $y]
    set prefix [dict get $spec prefix]
    set index [string range $prefix 1 end]
    if {$index == 1} {
        port_label inp metal3 [spine left $in_position] [expr {$bottom + 0.3}]
        port_label inn metal3 [spine right $in_position] [expr {$bottom + 0.3}]
    }
    port_label o${index}p metal3 [spine left $out_position] [expr {$y - 0.3}]
    port_label o${index}n metal3 [spine right $out_position] [expr {$y - 0.3}]
    lassign [list $out_position $in_position] in_position out_position
}

# supply and tail bias spines along the chain
foreach side {left right} {
    vwire metal3 [spine $side 2] [expr {$y_chain - 2.0}] $y $spine_w
    vwire metal3 [spine $side 6] [expr {$y_chain - 1.0}] $y $spine_w
}
vwire metal3 [spine left 5] $y_chain $y $spine_w
port_label vtail metal3 [spine left 5] [expr {$y_chain + 0.3}]
port_label vss metal3 [spine left 2] [expr {$y - 0.3}]
port_label vdd metal3 [spine left 6] [expr {$y - 0.3}]

# write the cells and the GDS
select top cell
puts "pld_chain: [llength [cellname list children $top]] cells, [box width] um by [box height] um"
save $top
gds write ../$top.gds
cd $root
puts "pld_chain: wrote $out/$top.gds"
quit -noprompt
