# Drawing primitives

proc on_grid {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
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

# Via from metal n to n + 1. The upper pad meets the minimum area of an inner layer,
# and the lower one stays within a 0.2 um strap.
proc via {n x y} {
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

proc net_label {name layer x y} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    label $name c $layer
}

proc port_label {name layer x y} {
    net_label $name $layer $x $y
    select area label
    port make
    select clear
}

# Substrate and well ties under a Metal1 bar
proc tap {kind x1 x2 y} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    set implant [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    rect $implant [expr {$x1 + 0.03}] [expr {$y - 0.17}] [expr {$x2 - 0.03}] [expr {$y + 0.17}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    hwire metal1 $y $x1 $x2
}

# Make a kit device once for each set of parameters and keep it beside the top cell
proc device {type args} {
    global devices top
    set key [list $type {*}$args]
    if {![info exists devices($key)]} {
        set cell [magic::gencell_makecell sg13g2::$type {*}$args]
        load $cell
        save $cell
        load $top
        set devices($key) $cell
    }
    return $devices($key)
}

# Place a cell by its origin, mirrored top to bottom when flipped
proc put {cell name x y {flip 0}} {
    global top
    load $top
    box values 0 0 0 0
    if {$flip} {
        getcell $cell v child 0 0 parent [on_grid $x] [on_grid $y]
    } else {
        getcell $cell child 0 0 parent [on_grid $x] [on_grid $y]
    }
    identify $name
}

# MOS finger geometry of the kit's generator, in um from the cell origin. Columns count
# from 0 at the left, and the generator puts its drain vias on even columns and its source
# vias on odd ones. The middle of the diffusion sits 0.095 um below the origin and the
# gate strap 0.15 um inside the top of the poly.
proc column_x {nf l j} {
    expr {($j - $nf / 2.0) * ($l + 0.38)}
}

proc half_width {nf l} {
    expr {($nf * ($l + 0.38) + 0.3) / 2.0}
}

proc half_height {w} {
    expr {($w + 0.55) / 2.0}
}

# Place a MOS unit with its gate strap on top (at the bottom when flipped) and strap it.
# Columns of the parity in vias (odd, even or all) get vias to a Metal2 strap across the
# middle of the diffusion and the whole unit, and the others Metal1 stripes out to the bar
# at y_bar. A dummy (vias none) ties everything to its bar. Contacts and vias cover
# diffcov percent of the finger width, which keeps the drain and source stripes short
# beside each other. With viagate 0 the gate strap is Metal1 alone. Returns the heights of
# the strap and of the gate.
proc mos {name type w l nf x y flip vias y_bar {diffcov 30} {viagate 100}} {
    set viasrc [expr {$vias in {odd all} ? $diffcov : 0}]
    set viadrn [expr {$vias in {even all} ? $diffcov : 0}]
    set cell [device $type w $w l $l nf $nf topc 1 botc 0 viasrc $viasrc viadrn $viadrn \
        viagate $viagate conn_gates 1 diffcov $diffcov]
    put $cell $name $x $y $flip
    set sign [expr {$flip ? -1 : 1}]
    set middle [expr {$y - 0.095 * $sign}]
    set gate [expr {$y + $sign * ([half_height $w] - 0.15)}]
    set strapped {}
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x + [column_x $nf $l $j]}]
        set odd [expr {$j % 2}]
        if {$vias eq "all" || ($vias eq "odd" && $odd) || ($vias eq "even" && !$odd)} {
            lappend strapped $cx
            if {$diffcov < 30} {
                # A short contact leaves its via's Metal1 under the minimum area
                rect metal1 [expr {$cx - 0.15}] [expr {$middle - 0.155}] [expr {$cx + 0.15}] [expr {$middle + 0.155}]
            }
        } else {
            vwire metal1 $cx $middle $y_bar 0.16
        }
    }
    if {[llength $strapped] > 0} {
        set edge [expr {[column_x $nf $l 0] - 0.1}]
        rect metal2 [expr {$x + $edge}] [expr {$middle - 0.1}] [expr {$x - $edge}] [expr {$middle + 0.1}]
    }
    if {$vias eq "none"} {
        set edge [expr {[column_x $nf $l 0] - 0.13}]
        rect metal1 [expr {$x + $edge}] $middle [expr {$x - $edge}] [expr {$gate + 0.105 * $sign}]
    }
    dict create middle $middle gate $gate
}

# Via parity of a unit right of the axis that mirrors a left unit with the given parity
proc mirrored {vias nf} {
    if {$nf % 2 == 0 || $vias ni {odd even}} {
        return $vias
    }
    expr {$vias eq "odd" ? "even" : "odd"}
}

# Record a point on metal n (1, 2 or 4) that joins the spine of net on its own side of the
# axis. The chain draws every tie once the spines' places are known.
proc tie {net x y from} {
    global ties
    lappend ties [list $net $x $y $from]
}

# Draw the recorded ties
proc draw_ties {} {
    global ties spine
    foreach tie $ties {
        lassign $tie net x y from
        set to [expr {$x < 0 ? -$spine($net) : $spine($net)}]
        hwire metal$from $y $x $to
        if {$from < 3} {
            stack $to $y $from 3
        } else {
            via 3 $to $y
        }
    }
}

# Cross two nets in a gap of the given width centred at x. Net u runs from the piece that
# ends at the lower left to the one that starts at the upper right, and v from lower right
# to upper left, where the pieces are straps on layer 1 or 2 at y1 and y2. Both climb on
# Metal3 at s from the centre, and u crosses over on Metal4.
proc cross {x gap s y1 y2 {layer 2}} {
    set left [expr {$x - $gap / 2.0 - 0.2}]
    set right [expr {$x + $gap / 2.0 + 0.2}]
    set xu [expr {$x - $s}]
    set xv [expr {$x + $s}]
    set land [expr {$right + 0.2}]
    hwire metal$layer $y1 $left $xu 0.2
    stack $xu $y1 $layer 3
    vwire metal3 $xu $y1 $y2
    via 3 $xu $y2
    hwire metal4 $y2 $xu $land
    stack $land $y2 $layer 4
    hwire metal$layer $y1 $xv $right 0.2
    stack $xv $y1 $layer 3
    vwire metal3 $xv $y1 $y2
    stack $xv $y2 $layer 3
    hwire metal$layer $y2 $left $xv 0.2
}
