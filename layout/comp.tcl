# Compensation: Cc, the nulling resistor Mz and its replica bias M10 (M11 and M12 sit in the M6 and M7 rows)

namespace eval core {
    # Mz and M10 as equal two-finger units on their own diffusions, interleaved in one row
    # over the M6 row: Mz units vc|v1|vc, M10 units vz|vr|vz, every gate on vz. Narrow fingers
    # run Mz at a high overdrive, so Rz follows v1 less over the output swing. The order is
    # symmetric about the row's centre, so both devices share one centroid.
    variable unit_kinds {mz m10 mz m10 mz m10 m10 mz m10 mz m10 mz}
    variable unit_x 44.0
    variable unit_pitch 3.15
    variable unit_y 10.6
    variable unit_w 1
    variable vr_y 10.785
    variable vc_y 11.415

    # Miller capacitor under the pair, four MIM units
    variable xcc 21.0
    variable ycc 19.6

    set count [llength $unit_kinds]
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        row unit$i nfet_01v8_lvt [expr {$unit_x + $i * $unit_pitch}] $unit_y top w $unit_w l 1 nf 2
        lappend units unit$i
    }
    lassign [span unit0] bottom top
    lassign [row_get unit0 pad] p q
    set last [strip unit[expr {$count - 1}] 2]

    foreach name $units kind $unit_kinds {
        set left [strip $name 0]
        set middle [strip $name 1]
        set right [strip $name 2]
        if {$kind eq "mz"} {
            # source strip down onto the v1 bar, drain strips onto the vc bus
            rect m1 [expr {$middle - 0.115}] $v1_bar_top [expr {$middle + 0.115}] [expr {$bottom + 0.1}]
            via1 $left $vc_y
            via1 $right $vc_y
        } else {
            # diode: drain strips up into the vz bar, source strip onto the vr bus
            foreach x [list $left $right] {
                rect m1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] [expr {$p + 0.05}]
            }
            via1 $middle $vr_y
        }
    }

    # v1 bar under the Mz sources
    set v1_sources [lmap i [lsearch -all $unit_kinds mz] {strip unit$i 1}]
    rect m1 [expr {[lindex $v1_sources 0] - 0.115}] $v1_bar_bottom [expr {[lindex $v1_sources end] + 0.115}] $v1_bar_top

    # vr bus over the M10 sources, down to the M11 drain strips in the M6 row
    set drains [lmap k [lsearch -all [strip_nets $m6_roles vss {dummy vss m6 vout m11 vr}] vr] {strip m6 $k}]
    set sources [lmap i [lsearch -all $unit_kinds m10] {strip unit$i 1}]
    set a [tcl::mathfunc::min {*}$drains {*}$sources]
    set b [tcl::mathfunc::max {*}$drains {*}$sources]
    rect m2 [expr {$a - 0.2}] [expr {$vr_y - 0.18}] [expr {$b + 0.2}] [expr {$vr_y + 0.18}]
    foreach x $drains {
        rect m2 [expr {$x - 0.15}] [expr {$m6_y + 7.05}] [expr {$x + 0.15}] [expr {$vr_y + 0.18}]
    }

    # vc bus over the Mz drains, lifted to metal4 at its west end
    rect m2 [expr {[strip unit0 0] - 0.2}] [expr {$vc_y - 0.18}] [expr {$last + 0.2}] [expr {$vc_y + 0.18}]
    via2 45.0 $vc_y 0.36 0.4
    rect m3 44.75 [expr {$vc_y - 0.2}] 45.25 13.4
    via3 45.0 13.1 0.4 0.4

    # vz bar over every gate of the row, fed from the M12 drain by a metal3 riser at its west end
    rect m1 43.4 $p [lindex [pad_x unit[expr {$count - 1}] 1] 1] [expr {$q + 0.17}]
    via1 43.6 [expr {$p + 0.2}]
    rect m2 43.45 $p 43.75 13.7
    via2 43.6 13.5 0.3 0.3
    rect m3 43.45 13.3 43.75 [expr {$m7_y + 1.85}]

    # Cc: bottom plates joined by metal3 in the gap between the units and tapped off the vout bus.
    # The generator joins each column's top plates by a metal4 spine down its middle, and a metal4
    # bar through the gap between the rows of units takes both spines out to the vc riser.
    device cc $xcc $ycc cap_mim_m3_1 w 15.5 l 15.5 nx 2 ny 2 bconnect 0
    rect m3 [expr {$xcc - 0.6}] $bus_bottom [expr {$xcc + 0.6}] [expr {$ycc + 16.5}]
    via2 $xcc [expr {($bus_bottom + $bus_top) / 2.0}] 0.8 0.8
    rect m4 [expr {$xcc - 10.2}] [expr {$ycc - 0.3}] 45.3 [expr {$ycc + 0.3}]
    rect m4 44.7 12.9 45.3 [expr {$ycc + 0.3}]
}
