# Second stage of the core amplifier (M7, M6, MS), drawn into cell stage2comp

namespace eval stage2comp {
    namespace export rect

    # Device origins in um (lower left of the guard ring center line)
    # Offsets inside a device below are read from the kit generator's layout.
    variable x6 1.8
    variable y6 0.6
    variable x11 [expr {$x6 + 32.34}]
    variable xz 15.3
    variable yz [expr {$y6 + 9.7}]
    variable x10 [expr {$xz + 16.62}]
    variable y7 36.1
    variable x12 0.265
    variable x7 [expr {$x12 + 3.43}]
    variable xms 0.5
    variable yms 8.45

    # MIM array origin and cell outline
    variable xc 39.8
    variable yc 1.3
    variable top [expr {$y7 + 12.4}]
    variable right [expr {$xc + 35.92}]
    variable well_right [expr {$x7 + 70.105}]

    # Finger pitch and first stripe offset
    variable pitch7 2.29
    variable pitch6 1.04
    variable pitchz 1.29
    variable stripe 0.455

    proc rect {layer x0 y0 x1 y1} {
        box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
        paint $layer
    }

    proc via1 {x0 y0 x1 y1} {
        rect m1 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
        rect m2 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
        rect via1 $x0 $y0 $x1 $y1
    }

    proc via2 {x0 y0 x1 y1} {
        rect m2 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
        rect m3 [expr {$x0 - 0.05}] [expr {$y0 - 0.025}] [expr {$x1 + 0.05}] [expr {$y1 + 0.025}]
        rect via2 $x0 $y0 $x1 $y1
    }

    proc via3 {x0 y0 x1 y1} {
        rect m3 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
        rect m4 [expr {$x0 - 0.005}] [expr {$y0 - 0.005}] [expr {$x1 + 0.005}] [expr {$y1 + 0.005}]
        rect via3 $x0 $y0 $x1 $y1
    }

    # Via from a source/drain stripe whose left edge is at x
    proc stripe_via {x y0 y1} {
        via1 [expr {$x - 0.015}] $y0 [expr {$x + 0.245}] $y1
    }

    proc device {name type x y args} {
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    }

    proc pin {name layer x0 y0 x1 y1} {
        rect $layer $x0 $y0 $x1 $y1
        label $name c $layer
    }
}

load stage2comp

namespace eval stage2comp {
    # Devices
    device M7 pfet_01v8 $x7 $y7 w 10 l 2 nf 30 viagt 100
    device M6 nfet_01v8 $x6 $y6 w 8 l 0.75 nf 30 botc 0 viagb 100
    device MS nfet_01v8 $xms $yms w 0.42 l 0.15 nf 1 guard 0 botc 0
    # MS has no ring of its own. It sits beside the M6 ring, turned so that its gate faces the left edge.
    select cell MS
    rotate 270
    select clear

    # vdd strap along the top
    # The well runs out to the left edge so that the M5 row of the pair cell continues it.
    rect nwell 0 [expr {$y7 + 11.5}] $well_right $top
    rect m1 0 [expr {$y7 + 11.545}] $well_right $top
    rect m2 0 [expr {$y7 + 6.0}] $well_right $top
    rect via1 0.3 [expr {$y7 + 11.85}] [expr {$well_right - 0.3}] [expr {$y7 + 12.15}]

    # vss strap along the bottom
    rect m1 0 0 $right 0.715
    rect m2 0 0 $right 0.715
    rect via1 0.3 0.23 [expr {$right - 0.3}] 0.49

    # M7 sources (even stripes), drains (odd) and the vbp strap over its top gate contacts
    rect m1 0 [expr {$y7 + 11.035}] [expr {$x7 + 69.105}] [expr {$y7 + 11.265}]
    rect m2 [expr {$x7 + 2.6}] [expr {$y7 + 1.0}] [expr {$x7 + 67.24}] [expr {$y7 + 2.5}]
    for {set k 0} {$k <= 30} {incr k} {
        set x [expr {$x7 + $stripe + $pitch7 * $k}]
        if {$k % 2} {
            stripe_via $x [expr {$y7 + 1.1}] [expr {$y7 + 2.4}]
        } else {
            stripe_via $x [expr {$y7 + 6.3}] [expr {$y7 + 10.5}]
        }
    }

    # M6 sources (even stripes) down to vss, drains (odd) to the vout bus
    rect m2 [expr {$x6 + 1.3}] [expr {$y6 + 1.0}] [expr {$xc - 0.6}] [expr {$y6 + 2.5}]
    for {set k 0} {$k <= 30} {incr k} {
        set x [expr {$x6 + $stripe + $pitch6 * $k}]
        if {$k % 2} {
            stripe_via $x [expr {$y6 + 1.05}] [expr {$y6 + 2.45}]
        } else {
            rect m1 $x $y6 [expr {$x + 0.23}] [expr {$y6 + 0.5}]
        }
    }

    # v1 bar over the M6 gates, out to the left edge
    rect m1 0 [expr {$y6 + 8.635}] [expr {$x6 + 31.605}] [expr {$y6 + 8.865}]

    # MS drain up to v1, source by li to the M6 ring, gate (pd) to the left edge
    rect m1 [expr {$xms + 0.44}] [expr {$yms + 0.47}] [expr {$xms + 0.86}] [expr {$y6 + 8.865}]
    rect li [expr {$xms + 0.88}] [expr {$yms + 0.06}] [expr {$x6 + 0.085}] [expr {$yms + 0.23}]
    rect m1 0 [expr {$yms + 0.22}] [expr {$xms + 0.28}] [expr {$yms + 0.51}]

    # vout onto the Cc bottom plate
    # The M7 and M6 drains meet only through that metal3 plate, so vout stays open until comp.tcl has run.
    foreach x [list [expr {$xc + 3.0}] [expr {$xc + 21.0}]] {
        via2 $x [expr {$y7 + 1.15}] [expr {$x + 2.0}] [expr {$y7 + 2.35}]
        rect m3 [expr {$x - 0.05}] [expr {$yc + 33.0}] [expr {$x + 2.05}] [expr {$y7 + 2.375}]
    }
    via2 [expr {$xc - 1.3}] [expr {$y6 + 1.15}] [expr {$xc - 0.9}] [expr {$y6 + 2.35}]
    rect m3 [expr {$xc - 1.4}] 0 [expr {$xc + 1.0}] [expr {$y6 + 2.45}]

    # Pins
    pin vdd m1 0 [expr {$top - 0.6}] 1.0 $top
    pin vss m1 0 0 1.0 0.715
    pin vbp m1 0 [expr {$y7 + 11.035}] 0.5 [expr {$y7 + 11.265}]
    pin v1 m1 0 [expr {$y6 + 8.635}] 0.5 [expr {$y6 + 8.865}]
    pin pd m1 0 [expr {$yms + 0.22}] 0.3 [expr {$yms + 0.51}]
    pin vout m3 [expr {$xc - 1.4}] 0 [expr {$xc - 0.4}] 1.0
}
