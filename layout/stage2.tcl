# Second stage: M7 row under the vdd rail, M6 row over the vss rail, power-down clamp MS

namespace eval core {
    # Each row has a dummy abutted at both ends, every terminal on the row's source net.
    # M12's two fingers sit fifth and sixth in the M7 row and M11's in the M6 row. There the
    # pair's mean of 1/SA + 1/SB is within 6 % of the row's, so the replica carries the row's
    # stress; in the middle it would carry half of it.
    variable m7_x 2.235
    variable m7_y 74.1
    variable m7_roles [concat dummy [lrepeat 4 m7] m12 m12 [lrepeat 26 m7] dummy]
    variable m7_drain_bottom [expr {$m7_y + 7.4}]
    variable m7_drain_top [expr {$m7_y + 8.9}]
    variable vbp_bottom [expr {$m7_y - 1.045}]

    variable m6_x 44.6
    variable m6_y 1.4
    variable m6_roles [concat dummy [lrepeat 4 m6] m11 m11 [lrepeat 26 m6] dummy]
    variable v1_bar_bottom [expr {$m6_y + 8.55}]
    variable v1_bar_top [expr {$m6_y + 8.85}]
    variable ms_x 80.0
    variable ms_y 11.0
    variable pd_bottom [expr {$ms_y + 0.54}]

    row m7 pfet_01v8 $m7_x $m7_y bottom w 10 l 2 nf [llength $m7_roles]
    row m6 nfet_01v8 $m6_x $m6_y top w 8 l 0.75 nf [llength $m6_roles]

    # pfet well past the M7 row's east end, joined to M5's, tapped under the vdd rail
    rect nwell [expr {$m7_x - 0.435}] [expr {$m7_y - 0.5}] 82.2 $height
    tap_strip nsd nsc [expr {$m7_x - 0.235}] [expr {$vdd_bottom + 0.2}] 82.0 [expr {$vdd_bottom + 0.61}]
    mcon [expr {$m7_x + 0.265}] [expr {$vdd_bottom + 0.32}] 81.5 [expr {$vdd_bottom + 0.49}]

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
                # M12 drain down onto metal3, east along the row to the vz riser
                via1 $x [expr {$bottom + 0.9}] 0.4
                rect m2 [expr {$x - 0.15}] [expr {$bottom + 0.65}] [expr {$x + 0.15}] [expr {$bottom + 1.85}]
                via2 $x [expr {$bottom + 1.6}] 0.4 0.3
                rect m3 [expr {$x - 0.25}] [expr {$bottom + 1.4}] 43.75 [expr {$bottom + 1.85}]
            }
        }
    }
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
    rect m1 $v1_left $v1_bar_bottom [expr {$ms_x + 0.26}] $v1_bar_top

    # MS over the east end of the M6 row: drain down onto the v1 bar, source to the ring, gate to pd
    device ms [expr {$ms_x + 0.365}] [expr {$ms_y + 0.365}] nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    rect m1 [expr {$ms_x + 0.03}] [expr {$v1_bar_top - 0.1}] [expr {$ms_x + 0.26}] [expr {$ms_y + 0.1}]
    rect m1 [expr {$ms_x + 0.47}] $ms_y 83.2 [expr {$ms_y + 0.42}]
    mcon 82.09 [expr {$ms_y + 0.06}] 82.26 [expr {$ms_y + 0.36}]
    via1 [expr {$ms_x + 0.365}] [expr {$pd_bottom + 0.18}]
    rect m2 [expr {$ms_x + 0.235}] $pd_bottom $width [expr {$pd_bottom + 0.36}]

    # Substrate ring round the M6, Mz and MS rows, its bottom side under the vss rail
    ring psd psc 43.39 0.25 82.38 13.81
    mcon 44.0 0.37 81.8 0.54
}
