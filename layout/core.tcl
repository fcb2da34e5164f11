# Amplifier core: the pair cell and the stage2comp cell side by side, tops aligned

set here [file dirname [file normalize [info script]]]
drc off
source [file join $here pair.tcl]
source [file join $here stage2.tcl]
source [file join $here comp.tcl]

namespace eval core {
    # stage2comp sits right of the pair, its top level with the pair's top
    variable gap_left 47.0
    variable xs 50.0
    variable ys 18.7
    variable top 67.2

    # the same painter that stage2comp uses
    namespace import ::stage2comp::rect

    # Labels sit on metal drawn in this cell, over the subcell's own pin shape
    proc net_label {name layer x0 y0 x1 y1 {index 0}} {
        rect $layer $x0 $y0 $x1 $y1
        label $name c $layer
        if {$index > 0} {
            port make $index
        }
    }
}

load core

namespace eval core {
    box values 0um 0um 0um 0um
    getcell pair child 0 0 parent 0um 0um
    getcell stage2comp child 0 0 parent [format %.3fum $xs] [format %.3fum $ys]

    # pfet source units: M5's well joins the M7 and M12 well across the gap
    rect nwell $gap_left 55.0 $xs $top

    # vdd on metal2 across the top
    rect m2 $gap_left 62.1 $xs $top

    # vbp steps down 0.47 um inside the gap, clear of the vdd metal1 strap
    rect m1 $gap_left 66.305 48.0 66.535
    rect m1 47.77 [expr {$ys + 47.135}] 48.0 66.535
    rect m1 47.77 [expr {$ys + 47.135}] $xs [expr {$ys + 47.365}]

    # v1 on metal1 only: pair drain rail, up the gap, onto the M6 gate bar
    rect m1 $gap_left 18.1 47.7 18.4
    rect m1 47.4 18.1 47.7 [expr {$ys + 9.465}]
    rect m1 47.4 [expr {$ys + 9.235}] $xs [expr {$ys + 9.465}]

    # vss from the pair's bottom strap up the gap to the stage2comp strap
    rect m1 $gap_left 0 49.3 1.2
    rect m1 48.3 0 49.3 [expr {$ys + 0.715}]
    rect m1 48.3 $ys $xs [expr {$ys + 0.715}]

    # Ports of core, in the schematic's order
    net_label vdd m2 $gap_left 62.1 $xs $top 1
    net_label vss m1 48.3 1.2 49.3 2.2 2
    net_label inp m2 0 54.0 0.5 54.5 3
    net_label inn m2 0 53.2 0.5 53.7 4
    net_label vbp m1 47.77 65.9 48.0 66.3 5
    net_label pd m1 $xs [expr {$ys + 8.67}] [expr {$xs + 0.3}] [expr {$ys + 8.96}] 6
    net_label vout m3 [expr {$xs + 38.4}] $ys [expr {$xs + 39.4}] [expr {$ys + 1.0}] 7

    # Nets that the benches probe
    net_label v1 m1 47.4 20.0 47.7 21.0
    net_label tail m2 40.99 54.4 41.59 54.9
    net_label mirror m1 4.5 29.8 4.8 30.8
    net_label vc m2 [expr {$xs + 35.6}] [expr {$ys + 11.1}] [expr {$xs + 36.4}] [expr {$ys + 12.45}]
    net_label vz m1 [expr {$xs + 14.3}] [expr {$ys + 12.82}] [expr {$xs + 14.9}] [expr {$ys + 13.28}]
    net_label vr m1 [expr {$xs + 34.0}] [expr {$ys + 9.235}] [expr {$xs + 35.0}] [expr {$ys + 9.465}]
}

select top cell
gds write core.gds
puts "core.gds written"
quit -noprompt
