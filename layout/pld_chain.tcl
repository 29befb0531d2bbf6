# PukLogDetect limiting chain layout
#
# Floor plan, bottom to top, every block centred on x = 0:
#
#   stages 2 to 6    layout/pld_lim.tcl, each on the one below
#   stage 1          layout/pld_lim_in.tcl, with the DAC's output cascodes in its band
#   trim DAC         layout/pld_dac.tcl
#
# A stage's p lines run up left of the axis and its n lines right of it, from the stage's
# bottom edge to its gate straps and from its outputs to its top edge, where the next stage
# takes them. The supplies and vtail run up both sides as Metal3 spines, joined below the
# DAC and above stage 6, and every block ties into the spines on both sides. The DAC's sump
# and sumn lines climb on Metal5 over the stage 1 tails to the cascodes.

set out build/layout
set top pld_chain
source layout/draw.tcl
source layout/pld_lim.tcl
source layout/pld_lim_in.tcl
source layout/pld_dac.tcl

# Fingers a unit of stages 2 to 6, load scale and bleeder fingers, from cells/pld_chain.spice
set stages {{12 1 24} {10 1 20} {8 1 16} {7 1 14} {6 1.2 15}}

# Spines, in um
set spine_pitch 1.5
set spine_width 1.0

file mkdir $out/mag
set root [pwd]
cd $out/mag
drc off
snap internal
load $top
set dummies 0
set ties {}

# Draw inside a catch, because Magic would end a failed script with a zero status
set failed [catch {
    # trim DAC and stage 1
    set trim [pld_dac 0]
    set below [pld_lim_in [expr {[dict get $trim top] + 1.0}] [dac_cascode_band]]
    set y_in [expr {[dict get $trim top] + 1.1}]
    set x_sum [expr {max([dict get $below edge] + 6.0, [dict get $trim edge] + 1.0)}]
    dac_cascodes [dict get $below band] [dict get $below xp] $x_sum [dict get $trim sump] [dict get $trim sumn]
    set outer [expr {max([dict get $trim edge], [dict get $below outer])}]
    set labels [list inp [dict get $below xp] $y_in inn [dict get $below xn] $y_in]

    # stages 2 to 6, each on the lines of the one below
    foreach stage $stages index {2 3 4 5 6} {
        lassign $stage nf rscale bleeders
        set y [expr {[dict get $below top] - 0.3}]
        lappend labels o[expr {$index - 1}]p [dict get $below xp] $y o[expr {$index - 1}]n [dict get $below xn] $y
        set below [pld_lim $index $nf [dict get $below top] [list [dict get $below xp] [dict get $below xn]] $rscale $bleeders]
        set outer [expr {max($outer, [dict get $below outer])}]
    }
    set y [expr {[dict get $below top] - 0.3}]
    lappend labels o6p [dict get $below xp] $y o6n [dict get $below xn] $y

    # spines, then every block's ties to them
    foreach net {vtail vss vdd} k {1 2 3} {
        set spine($net) [expr {$outer + $k * $spine_pitch}]
    }
    draw_ties
    set y_low -1.0
    set y_high [expr {[dict get $below top] + 0.5}]
    foreach net {vtail vss vdd} {
        foreach y [list $y_low $y_high] {
            hwire metal1 $y [expr {-$spine($net)}] $spine($net)
            foreach s {-1 1} {
                stack [expr {$s * $spine($net)}] $y 1 3
            }
        }
        foreach s {-1 1} {
            vwire metal3 [expr {$s * $spine($net)}] [expr {$y_low - 0.5}] [expr {$y_high + 0.5}] $spine_width
        }
        set y_low [expr {$y_low - 1.0}]
        set y_high [expr {$y_high + 1.0}]
    }

    # ports
    foreach {name x y} $labels {
        port_label $name metal3 $x $y
    }
    foreach net {vtail vss vdd} {
        port_label $net metal3 [expr {-$spine($net)}] 0
    }
} message]
if {$failed} {
    puts "pld_chain: failed: $::errorInfo"
    exit 1
}

# write the cells and the GDS
select top cell
puts "pld_chain: [llength [cellname list children $top]] cells, [box width] um by [box height] um"
save $top
gds write ../$top.gds
cd $root
puts "pld_chain: wrote $out/$top.gds"
quit -noprompt
