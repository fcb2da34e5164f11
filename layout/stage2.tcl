# Second stage: M7 row under the vdd rail, M6 row over the vss rail, power-down clamp MS

namespace eval core {
    # Each row has a dummy abutted at both ends, every terminal on the row's source net.
    # The replica's two-finger units sit in mirror places about the row's centre, after the
    # first four fingers of M7 (M6) and before the last four. There a unit's mean 1/SA + 1/SB
    # is the nearest to the row's, and a linear gradient moves M12 (M11) with M7 (M6).
    variable m7_x 0.835
    variable m7_y 74.1
    variable m7_roles [concat dummy [lrepeat 4 m7] m12 m12 [lrepeat 22 m7] m12 m12 [lrepeat 4 m7] dummy]
    variable m7_drain_bottom [expr {$m7_y + 7.4}]
    variable m7_drain_top [expr {$m7_y + 8.9}]
    variable vbp_bottom [expr {$m7_y - 1.045}]

    variable m6_x 43.895
    variable m6_y 1.4
    variable m6_roles [concat dummy [lrepeat 4 m6] m11 m11 [lrepeat 22 m6] m11 m11 [lrepeat 4 m6] dummy]
    variable v1_bar_bottom [expr {$m6_y + 8.55}]
    variable v1_bar_top [expr {$m6_y + 8.85}]

    # Substrate ring round the M6 and Mz rows
    variable ring_left 42.95
    variable ring_right 82.5
    variable ring_top 13.81

    # MS sits above the ring beside the v1 trunk; pd runs east on metal2 to its pin
    variable ms_x 44.2
    variable ms_y 14.3
    variable pd_bottom 11.54
    variable pd_x 82.75

    row m7 pfet_01v8 $m7_x $m7_y bottom w 10 l 2 nf [llength $m7_roles]
    row m6 nfet_01v8 $m6_x $m6_y top w 8 l 0.75 nf [llength $m6_roles]

    # pfet well over the whole M7 row, joined to M5's, tapped under the vdd rail
    set m7_right [expr {[strip m7 [llength $m7_roles]] + 0.145}]
    rect nwell [expr {$m7_x - 0.435}] [expr {$m7_y - 0.5}] [expr {$m7_right + 0.435}] $height
    tap_strip nsd nsc [expr {$m7_x - 0.235}] [expr {$vdd_bottom + 0.2}] [expr {$m7_right + 0.235}] [expr {$vdd_bottom + 0.61}]
    mcon [expr {$m7_x + 0.265}] [expr {$vdd_bottom + 0.32}] [expr {$m7_right - 0.265}] [expr {$vdd_bottom + 0.49}]

    # M7 row: sources up into the vdd rail, drains onto the vout rail, gates on the vbp bar
    set nets [strip_nets $m7_roles vdd {dummy vdd m7 vout m12 vz}]
    lassign [span m7] bottom top
    set last [llength $m7_roles]
    rect m2 [expr {[strip m7 2] - 0.3}] $m7_drain_bottom $width $m7_drain_top
    for {set k 0} {$k <= $last} {incr k} {
        set x [strip m7 $k]
        switch [lindex $nets $k] {
            vdd {rect m1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] [expr {$vdd_bottom + 0.7}]}
            vout {via1 $x [expr {($m7_drain_bottom + $m7_drain_top) / 2.0}] 1.3}
            vz {
                # M12 drain down onto metal3
                via1 $x [expr {$bottom + 0.9}] 0.4
                rect m2 [expr {$x - 0.15}] [expr {$bottom + 0.65}] [expr {$x + 0.15}] [expr {$bottom + 1.85}]
                via2 $x [expr {$bottom + 1.6}] 0.4 0.3
            }
        }
    }

    # M12 drains joined along the row on metal3, across the vz riser
    set vz_strips [lmap k [lsearch -all $nets vz] {strip m7 $k}]
    set a [tcl::mathfunc::min 43.45 {*}$vz_strips]
    set b [tcl::mathfunc::max 43.75 {*}$vz_strips]
    rect m3 [expr {$a - 0.25}] [expr {$bottom + 1.4}] [expr {$b + 0.25}] [expr {$bottom + 1.85}]

    lassign [row_get m7 pad] p q
    rect m1 [lindex [pad_x m7 1] 0] [expr {$p - 0.165}] [lindex [pad_x m7 [expr {$last - 2}]] 1] $q
    tie_gate m7 0 0
    tie_gate m7 [expr {$last - 1}] $last

    # vbp: the gate bar reaches down to M5's gates in the tail row, and a bar below it
    # runs from the row's east end out to the east edge
    foreach j [lsearch -all $tail_roles a] {
        lassign [pad_x m5 $j] a b
        rect m1 $a [lindex [row_get m5 pad] 1] $b [expr {$p - 0.165}]
    }
    rect m1 [expr {$tail_right + 0.2}] $vbp_bottom $width [expr {$p - 0.165}]

    # M6 row: sources down into the vss rail, drains onto the vout bus, gates up to the v1 bar
    set nets [strip_nets $m6_roles vss {dummy vss m6 vout m11 vr}]
    lassign [span m6] bottom top
    set last [llength $m6_roles]
    for {set k 0} {$k <= $last} {incr k} {
        set x [strip m6 $k]
        switch [lindex $nets $k] {
            vss {rect m1 [expr {$x - 0.115}] [expr {$vss_top - 0.5}] [expr {$x + 0.115}] [expr {$bottom + 0.1}]}
            vout {via1 $x [expr {($bus_bottom + $bus_top) / 2.0}] 1.1}
            vr {via1 $x [expr {$top - 0.7}] 0.4}
        }
    }
    lassign [row_get m6 pad] p q
    for {set j 0} {$j < $last} {incr j} {
        switch [lindex $m6_roles $j] {
            m6 {
                lassign [pad_x m6 $j] a b
                rect m1 $a $p $b $v1_bar_bottom
            }
            m11 {
                # replica diode: gate tied to the shared drain strip
                set k [expr {[lindex $nets $j] eq "vr" ? $j : $j + 1}]
                tie_gate m6 $j $k
            }
        }
    }
    tie_gate m6 0 0
    tie_gate m6 [expr {$last - 1}] $last
    rect m1 $v1_left $v1_bar_bottom [lindex [pad_x m6 [expr {$last - 2}]] 1] $v1_bar_top

    # MS above the ring: drain west onto the v1 trunk, source down to the ring, gate to pd
    device ms [expr {$ms_x + 0.365}] [expr {$ms_y + 0.365}] nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    rect m1 $v1_left [expr {$ms_y + 0.06}] [expr {$ms_x + 0.26}] [expr {$ms_y + 0.36}]
    rect m1 [expr {$ms_x + 0.47}] [expr {$ring_top - 0.36}] [expr {$ms_x + 0.7}] [expr {$ms_y + 0.1}]
    mcon [expr {$ms_x + 0.5}] [expr {$ring_top - 0.29}] [expr {$ms_x + 0.67}] [expr {$ring_top - 0.12}]
    via1 [expr {$ms_x + 0.365}] [expr {$ms_y + 0.72}]
    rect m2 [expr {$ms_x + 0.235}] [expr {$ms_y + 0.54}] [expr {$pd_x + 0.15}] [expr {$ms_y + 0.9}]
    rect m2 [expr {$pd_x - 0.15}] $pd_bottom [expr {$pd_x + 0.15}] [expr {$ms_y + 0.9}]
    rect m2 [expr {$pd_x - 0.15}] $pd_bottom $width [expr {$pd_bottom + 0.36}]

    # Substrate ring round the M6 and Mz rows, its bottom side under the vss rail
    ring psd psc $ring_left 0.25 $ring_right $ring_top
    mcon [expr {$ring_left + 0.6}] 0.37 [expr {$ring_right - 0.6}] 0.54
}
