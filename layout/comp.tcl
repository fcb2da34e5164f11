# Compensation network (Cc, Mz and its replica bias M10, M11, M12), drawn into cell stage2comp

load stage2comp

namespace eval stage2comp {
    # Devices
    device M12 pfet_01v8 $x12 $y7 w 10 l 2 nf 1 viagt 100
    device M11 nfet_01v8 $x11 $y6 w 8 l 0.75 nf 1 botc 0 viagb 100
    device MZ nfet_01v8_lvt $xz $yz w 2 l 1 nf 12 botc 0
    device M10 nfet_01v8_lvt $x10 $yz w 2 l 1 nf 4 botc 0
    device CC cap_mim_m3_1 [expr {$xc + 18.56}] [expr {$yc + 17.7}] w 15.5 l 15.5 nx 2 ny 2 bconnect 0

    # M12 source and drain (vz)
    stripe_via [expr {$x12 + 2.745}] [expr {$y7 + 6.3}] [expr {$y7 + 10.5}]
    stripe_via [expr {$x12 + $stripe}] [expr {$y7 + 1.1}] [expr {$y7 + 2.4}]

    # M11 source down to vss, drain tied to its gate
    set x [expr {$x11 + $stripe}]
    rect m1 $x $y6 [expr {$x + 0.23}] [expr {$y6 + 0.5}]
    rect m1 [expr {$x11 + 1.445}] [expr {$y6 + 8.475}] [expr {$x11 + 1.725}] [expr {$y6 + 8.865}]

    # vr piece over the M11 gate, beside the v1 bar
    rect m1 [expr {$x10 + $stripe + $pitchz}] [expr {$y6 + 8.635}] \
        [expr {$x10 + $stripe + 3 * $pitchz + 0.23}] [expr {$y6 + 8.865}]

    # MZ sources (odd stripes) down onto v1, drains (even) to the vc bus
    rect m2 [expr {$xz + 0.3}] [expr {$yz + 0.8}] [expr {$xc - 0.6}] [expr {$yz + 2.15}]
    for {set k 0} {$k <= 12} {incr k} {
        set x [expr {$xz + $stripe + $pitchz * $k}]
        if {$k % 2} {
            rect m1 $x [expr {$y6 + 8.865}] [expr {$x + 0.23}] [expr {$yz + 0.5}]
        } else {
            stripe_via $x [expr {$yz + 0.85}] [expr {$yz + 2.1}]
        }
    }

    # M10 sources (odd stripes) down onto vr, drains (even) up to the gates
    for {set k 0} {$k <= 4} {incr k} {
        set x [expr {$x10 + $stripe + $pitchz * $k}]
        if {$k % 2} {
            rect m1 $x [expr {$y6 + 8.865}] [expr {$x + 0.23}] [expr {$yz + 0.5}]
        } else {
            rect m1 $x [expr {$yz + 2.45}] [expr {$x + 0.23}] [expr {$yz + 2.865}]
        }
    }

    # vz bar over the MZ and M10 gates, fed from the M12 drain
    rect m1 [expr {$xz - 1.0}] [expr {$yz + 2.635}] [expr {$x10 + 5.845}] [expr {$yz + 2.865}]
    rect m1 [expr {$xz - 1.0}] [expr {$yz + 2.52}] [expr {$xz - 0.4}] [expr {$yz + 2.98}]
    via1 [expr {$xz - 0.83}] [expr {$yz + 2.62}] [expr {$xz - 0.57}] [expr {$yz + 2.88}]
    rect m2 2.0 [expr {$yz + 2.52}] [expr {$xz - 0.4}] [expr {$yz + 2.98}]
    rect m2 2.0 [expr {$yz + 2.52}] 2.5 [expr {$y7 + 2.5}]
    rect m2 [expr {$x12 + 0.4}] [expr {$y7 + 1.0}] 2.5 [expr {$y7 + 2.5}]

    # MZ/M10 ring tied to the M6 ring
    rect li [expr {$xz - 0.085}] [expr {$y6 + 9.175}] [expr {$xz + 0.085}] [expr {$yz + 0.085}]

    # Cc bottom plates joined in metal3 (vout), top plates by a metal4 bar below (vc)
    rect m3 [expr {$xc + 17.36}] [expr {$yc + 0.6}] [expr {$xc + 18.56}] [expr {$yc + 33.6}]
    rect m3 $xc [expr {$yc + 16.5}] $right [expr {$yc + 17.7}]
    rect m4 [expr {$xc + 7.69}] [expr {$yc - 0.5}] [expr {$xc + 26.77}] [expr {$yc + 0.1}]

    # vc from the MZ drain bus up to the lower left top plate
    # The metal3 landing keeps 1.2 um from the bottom plate (capm.2b) and 1.34 um from the MiM edge (capm.11).
    via2 [expr {$xc - 2.9}] [expr {$yz + 1.05}] [expr {$xc - 2.5}] [expr {$yz + 1.9}]
    rect m3 [expr {$xc - 3.0}] [expr {$yz + 0.95}] [expr {$xc - 1.3}] [expr {$yz + 2.0}]
    via3 [expr {$xc - 1.9}] [expr {$yz + 1.0}] [expr {$xc - 1.5}] [expr {$yz + 1.95}]
    rect m4 [expr {$xc - 1.95}] [expr {$yz + 0.95}] [expr {$xc + 1.0}] [expr {$yz + 2.0}]

    # Pins
    pin vc m2 [expr {$xc - 4.2}] [expr {$yz + 0.8}] [expr {$xc - 3.4}] [expr {$yz + 2.15}]
    pin vz m1 [expr {$xz - 1.0}] [expr {$yz + 2.52}] [expr {$xz - 0.4}] [expr {$yz + 2.98}]
    pin vr m1 [expr {$x10 + $stripe + $pitchz}] [expr {$y6 + 8.635}] \
        [expr {$x10 + $stripe + 3 * $pitchz + 0.23}] [expr {$y6 + 8.865}]
}
