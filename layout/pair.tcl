# First stage: input pair, mirror load M3/M4 and tail source M5

namespace eval core {
    # Pair rows centred on cx, in the left column above Cc
    variable cx 22.0
    variable ybottom 46.66
    variable ytop [expr {$ybottom + 16.6}]
    variable gate_rail [dict create inn 8.55 inp 9.35]
    variable link [dict create inn 0.75 inp 1.95]
    variable pair_channel_top [expr {$ytop - 8.5}]
    variable inp_pin [expr {$ytop + 9.35}]
    variable inn_pin [expr {$ybottom - 8.55}]
    # vbpa and vbpb leave on the west edge above inp, in two metal2 lanes over the vbp bar
    variable vbpa_pin [expr {$inp_pin + 0.79}]
    variable vbpb_pin [expr {$inp_pin + 1.39}]
    variable tail_trunk_x1 [expr {$cx - 18.09}]
    variable tail_trunk_x2 [expr {$cx - 17.49}]

    # Mirror rows in the right column, the tail row above them under the M7 row
    variable mirror_x 44.6
    variable mirror_low 30.1
    variable mirror_high 46.0
    variable mirror_channel [expr {$mirror_high - 0.6}]
    variable mirror_strap_low [expr {$mirror_low + 7.5}]
    variable mirror_strap_high [expr {$mirror_high + 7.5}]
    variable mirror_join 40.65
    variable xm5 43.0
    variable ym5 62.85

    # The generator centres each finger outline with its gate contact,
    # so with contacts on one side only the diffusion sits 0.18 um off
    # the origin. Pair rows are placed by diffusion centre. Each row is
    # ten fingers on one diffusion: the eight of the quad and an abutted
    # dummy at each end.
    set pair_rows {w 15 l 3 guard 0 nf 10}
    device pair_top $cx [expr {$ytop + 0.18}] pfet_01v8_lvt {*}$pair_rows topc 1 botc 0
    device pair_bottom $cx [expr {$ybottom - 0.18}] pfet_01v8_lvt {*}$pair_rows topc 0 botc 1

    # Pair well on tail with its tap ring and the tap strip between the rows,
    # then the substrate ring outside the well
    rect nwell [expr {$cx - 18.2}] [expr {$ybottom - 8.75}] [expr {$cx + 18.2}] [expr {$ytop + 8.75}]
    ring nsd nsc [expr {$cx - 17.995}] [expr {$ybottom - 8.56}] [expr {$cx + 17.995}] [expr {$ytop + 8.56}]
    rect nsd [expr {$cx - 17.995}] [expr {$ytop - 8.31}] [expr {$cx + 17.995}] [expr {$ytop - 7.9}]
    rect li [expr {$cx - 17.875}] [expr {$ytop - 8.19}] [expr {$cx + 17.875}] [expr {$ytop - 8.02}]
    rect nsc [expr {$cx - 17.495}] [expr {$ytop - 8.19}] [expr {$cx + 17.495}] [expr {$ytop - 8.02}]
    ring psd psc [expr {$cx - 19.11}] [expr {$ybottom - 9.66}] [expr {$cx + 19.11}] [expr {$ytop + 9.66}]

    # Pair rows: quad A B B A over B A A B, A = M1, B = M2, between dummies D whose every
    # terminal is on tail, so both rows end in tail strips
    set pitch 3.29
    set v1_strips {}
    set pair_row(top) [list $ytop 1 {tail tail mirror tail v1 tail v1 tail mirror tail tail} \
                      {tail inn inn inp inp inp inp inn inn tail}]
    set pair_row(bottom) [list $ybottom -1 {tail tail v1 tail mirror tail mirror tail v1 tail tail} \
                         {tail inp inp inn inn inn inn inp inp tail}]
    set p_ring [dict create]
    foreach r {top bottom} {
        lassign $pair_row($r) y s strips gates

        # Gate rails over the ring, inn nearer than inp; each dummy's gate contact is tied to
        # the outer strip and, with several contacts, to the well ring's side beyond it
        foreach net {inn inp} {
            set rail($net) [expr {$y + $s * [dict get $gate_rail $net]}]
        }
        set inp_stubs {}
        for {set j 0} {$j < 10} {incr j} {
            set x [expr {$cx + ($j - 4.5) * $pitch}]
            set net [lindex $gates $j]
            if {$net eq "tail"} {
                set a [expr {$x - 1.48}]
                set b [expr {$x + 1.48}]
                set outer [expr {$cx + ($j == 0 ? -5 : 5) * $pitch}]
                rect m1 [expr {min($a, $outer - 0.115)}] [expr {$y + $s * 7.705}] [expr {max($b, $outer + 0.115)}] [expr {$y + $s * 7.935}]
                rect m1 [expr {$outer - 0.115}] [expr {$y + $s * 7.4}] [expr {$outer + 0.115}] [expr {$y + $s * 7.935}]
                rect m1 $a [expr {$y + $s * 7.705}] $b [expr {$y + $s * 8.5}]
                mcon [expr {$a + 0.1}] [expr {$y + $s * 8.27}] [expr {$b - 0.1}] [expr {$y + $s * 8.44}]
                continue
            }
            rect m1 [expr {$x - 0.15}] [expr {$y + $s * 7.705}] [expr {$x + 0.15}] [expr {$rail($net) + $s * 0.25}]
            via1 $x $rail($net)
            set reach($net) $x
            if {$net eq "inp"} {
                lappend inp_stubs $x
            }
        }
        dict set p_ring $r $inp_stubs
        foreach net {inn inp} {
            rect m2 0 [expr {$rail($net) - 0.25}] [expr {$reach($net) + 0.25}] [expr {$rail($net) + 0.25}]
        }

        # Tail rail over the outer half of the row, mirror rail over the inner half out to the east join
        set tail_y [expr {$y + $s * 4.0}]
        set mirror_y [expr {$y - $s * 1.0}]
        rect m2 $tail_trunk_x1 [expr {$tail_y - 0.5}] [expr {$cx + 17.25}] [expr {$tail_y + 0.5}]
        set first_mirror ""
        for {set k 0} {$k < 11} {incr k} {
            set x [expr {$cx + ($k - 5) * $pitch}]
            switch [lindex $strips $k] {
                tail {via1 $x $tail_y 0.9}
                mirror {
                    via1 $x $mirror_y 0.4
                    if {$first_mirror eq ""} {
                        set first_mirror $x
                    }
                }
                v1 {
                    # v1 drains run into the channel between the rows
                    lappend v1_strips $x
                    rect m1 [expr {$x - 0.115}] [expr {$y - $s * 7.4}] [expr {$x + 0.115}] [expr {$ytop - 8.8}]
                }
            }
        }
        rect m2 [expr {$first_mirror - 0.2}] [expr {$mirror_y - 0.25}] [expr {$mirror_join + 0.25}] [expr {$mirror_y + 0.25}]
    }

    # Gate links at the left edge
    foreach net {inn inp} {
        set x [dict get $link $net]
        set dy [dict get $gate_rail $net]
        rect m1 [expr {$x - 0.15}] [expr {$ybottom - $dy - 0.25}] [expr {$x + 0.15}] [expr {$ytop + $dy + 0.25}]
        via1 $x [expr {$ybottom - $dy}]
        via1 $x [expr {$ytop + $dy}]
    }

    # Tail trunk over the west side of the ring, joining the rows' tail rails, and the ring's
    # west side contacted all along under it
    rect m2 $tail_trunk_x1 [expr {$ybottom - 4.5}] $tail_trunk_x2 [expr {$ytop + 4.5}]
    set x [expr {$cx - 17.79}]
    rect m1 [expr {$x - 0.2}] [expr {$ybottom - 4.5}] [expr {$x + 0.2}] [expr {$ytop + 4.5}]
    mcon [expr {$x - 0.085}] [expr {$ybottom - 4.4}] [expr {$x + 0.085}] [expr {$ytop + 4.4}]
    for {set y [expr {$ybottom - 4.2}]} {$y < $ytop + 4.3} {set y [expr {$y + 2.0}]} {
        via1 $x $y 0.6
    }

    # The ring's east side contacted all along, in two pieces either side of the v1 channel,
    # onto the rows' tail rails; the lower row's rail reaches east for it
    set x [expr {$cx + 17.79}]
    rect m2 [expr {$cx + 17.25}] [expr {$ybottom - 4.5}] [expr {$x + 0.3}] [expr {$ybottom - 3.5}]
    foreach {lo hi} [list [expr {$ybottom - 8.4}] [expr {$ytop - 9.0}] [expr {$ytop - 8.2}] [expr {$ytop + 8.4}]] {
        rect m1 [expr {$x - 0.2}] $lo [expr {$x + 0.2}] $hi
        mcon [expr {$x - 0.085}] [expr {$lo + 0.1}] [expr {$x + 0.085}] [expr {$hi - 0.1}]
    }
    via1 $x [expr {$ybottom - 4.0}] 0.8
    via1 $x [expr {$ytop + 4.0}] 0.8

    # Substrate ring to vss on every side: metal1 along the west and east sides (the east in
    # two pieces either side of the v1 channel), a bar under the bottom side and one over the
    # top side, each with teeth contacted onto the ring between the inp gate stubs that cross it.
    # The bottom bar joins the vss strap down the west edge.
    set west [expr {$cx - 19.11}]
    set east [expr {$cx + 19.11}]
    set low [expr {$ybottom - 9.66}]
    set high [expr {$ytop + 9.66}]
    rect m1 $west 36.4 [expr {$east + 0.2}] 36.8
    rect m1 $west 73.05 [expr {$east + 0.2}] 73.35
    set x [expr {$west + 0.205}]
    rect m1 [expr {$x - 0.2}] 36.4 [expr {$x + 0.2}] 73.35
    mcon [expr {$x - 0.085}] [expr {$low + 0.5}] [expr {$x + 0.085}] [expr {$high - 0.5}]
    set x [expr {$east - 0.205}]
    foreach {lo hi} [list 36.4 [expr {$ytop - 9.0}] [expr {$ytop - 8.3}] 73.35] {
        rect m1 [expr {$x - 0.2}] $lo [expr {$x + 0.2}] $hi
        mcon [expr {$x - 0.085}] [expr {max($lo, $low + 0.5)}] [expr {$x + 0.085}] [expr {min($hi, $high - 0.5)}]
    }
    foreach r {bottom top} {
        if {$r eq "bottom"} {
            set bar [list 36.4 [expr {$low + 0.35}]]
            set cut [list [expr {$low + 0.12}] [expr {$low + 0.29}]]
        } else {
            set bar [list [expr {$high - 0.35}] 73.35]
            set cut [list [expr {$high - 0.29}] [expr {$high - 0.12}]]
        }
        set a $west
        foreach x [concat [dict get $p_ring $r] [expr {$east + 0.33}]] {
            set b [expr {$x - 0.33}]
            rect m1 $a {*}[lrange $bar 0 0] $b {*}[lrange $bar 1 1]
            mcon [expr {max($a, $west + 0.5) + 0.05}] [lindex $cut 0] [expr {min($b, $east - 0.5) - 0.05}] [lindex $cut 1]
            set a [expr {$x + 0.33}]
        }
    }

    # v1 channel rail from the westmost v1 drain out to the trunk between the columns
    set x [tcl::mathfunc::min {*}$v1_strips]
    rect m1 [expr {$x - 0.115}] [expr {$ytop - 8.8}] $v1_right $pair_channel_top

    # Mirror join east of the pair; the upper rail goes on to the mirror rows
    rect m2 [expr {$mirror_join - 0.25}] [expr {$ybottom + 0.75}] [expr {$mirror_join + 0.25}] [expr {$ytop - 0.75}]

    # Mirror: two swapped rows, D A A B B D over D B B A A D, A = M3, B = M4.
    # Each device holds every position in the diffusion once, and the abutted
    # dummies keep every active finger away from the diffusion ends.
    set mirror_rows {w 15 l 4 nf 6}
    row mirror_high nfet_01v8 $mirror_x $mirror_high top {*}$mirror_rows
    row mirror_low nfet_01v8 $mirror_x $mirror_low bottom {*}$mirror_rows
    set mirror_roles(mirror_high) {dummy m3 m3 m4 m4 dummy}
    set mirror_roles(mirror_low) {dummy m4 m4 m3 m3 dummy}
    set mirror_right [expr {$mirror_x + 6 * 4.29 + 0.29}]
    ring psd psc [expr {$mirror_x - 1.21}] [expr {$mirror_low - 1.31}] \
        [expr {$mirror_right + 0.81}] [expr {$mirror_high + 15 + 1.2}]
    set side_x [expr {$mirror_right + 0.4}]

    foreach name {mirror_high mirror_low} strap [list $mirror_strap_high $mirror_strap_low] {
        set roles $mirror_roles($name)
        set nets [strip_nets $roles vss {dummy vss m3 mirror m4 v1}]
        lassign [span $name] bottom top
        lassign [row_get $name pad] p q
        set high [expr {$name eq "mirror_high"}]

        # Sources on the vss strap across the row
        rect m2 43.4 [expr {$strap - 0.45}] 83.2 [expr {$strap + 0.45}]
        for {set k 0} {$k <= 6} {incr k} {
            set x [strip $name $k]
            switch [lindex $nets $k] {
                vss {via1 $x $strap 0.9}
                mirror {
                    # diode strip into the gate bar
                    if {$high} {
                        rect m1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] $q
                    } else {
                        rect m1 [expr {$x - 0.115}] $p [expr {$x + 0.115}] [expr {$bottom + 0.1}]
                    }
                }
                v1 {
                    # drain into the channel between the rows
                    if {$high} {
                        rect m1 [expr {$x - 0.115}] $mirror_channel [expr {$x + 0.115}] [expr {$bottom + 0.1}]
                    } else {
                        rect m1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] [expr {$mirror_channel + 0.3}]
                    }
                }
            }
        }

        # Gate bar over M3 and M4, round the east dummy to the side link
        set a [lindex [pad_x $name 1] 0]
        set b [lindex [pad_x $name 4] 1]
        if {$high} {
            rect m1 $a $p $b [expr {$q + 0.46}]
            rect m1 $a [expr {$q + 0.24}] [expr {$side_x + 0.3}] [expr {$q + 0.46}]
        } else {
            rect m1 $a [expr {$p - 0.46}] $b $q
            rect m1 $a [expr {$p - 0.46}] [expr {$side_x + 0.3}] [expr {$p - 0.24}]
        }
        tie_gate $name 0 0
        tie_gate $name 5 6
    }

    # Side link between the two gate bars, and the mirror rail from the pair onto the upper bar
    lassign [row_get mirror_low pad] low_p
    lassign [row_get mirror_high pad] - high_q
    rect m1 $side_x [expr {$low_p - 0.46}] [expr {$side_x + 0.3}] [expr {$high_q + 0.46}]
    set x [gate mirror_high 1]
    set y [expr {$ytop - 1.0}]
    rect m2 $mirror_join [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
    rect m1 [expr {$x - 0.18}] $high_q [expr {$x + 0.18}] [expr {$y + 0.25}]
    via1 $x $y

    # v1 channel bar between the mirror rows, from the trunk
    rect m1 $v1_left $mirror_channel [expr {[strip mirror_high 4] + 0.115}] [expr {$mirror_channel + 0.3}]

    # Mirror ring to the vss straps at its west side
    foreach y [list $mirror_strap_low $mirror_strap_high] {
        mcon [expr {$mirror_x - 1.09}] [expr {$y - 0.3}] [expr {$mirror_x - 0.92}] [expr {$y + 0.3}]
        via1 [expr {$mirror_x - 1.005}] $y 0.6
    }

    # Tail source under the M7 row, in its well: one row of the ten fingers of M5 (a, gate vbp),
    # M5A (b, gate vbpa) and M5B (c, gate vbpb), with an abutted dummy at each end whose every
    # terminal is on vdd. The units are interleaved so that each one's centroid sits within a
    # sixth of a pitch of the row's centre. Strips: vdd at both ends, then tail drains and vdd
    # sources in turn.
    variable tail_roles [concat dummy {c a b c a c c b a c} dummy]
    row m5 pfet_01v8 $xm5 $ym5 top w 10 l 2 nf [llength $tail_roles]
    set last [llength $tail_roles]
    variable tail_right [expr {[strip m5 $last] + 0.145}]
    set nets [strip_nets $tail_roles vdd {dummy vdd a tail b tail c tail}]
    set tail_y [expr {$ytop + 4.0}]
    set vdd_y [expr {$ym5 + 1.4}]
    set tails [lsearch -all $nets tail]
    rect m2 [expr {$cx + 17.25}] [expr {$tail_y - 0.5}] [expr {[strip m5 [lindex $tails end]] + 0.4}] [expr {$tail_y + 0.5}]
    rect m2 [expr {[strip m5 0] - 0.3}] [expr {$vdd_y - 0.75}] [expr {$tail_right + 1.71}] [expr {$vdd_y + 0.75}]
    for {set k 0} {$k <= $last} {incr k} {
        set x [strip m5 $k]
        if {[lindex $nets $k] eq "tail"} {
            via1 $x $tail_y 0.8
        } else {
            via1 $x $vdd_y 1.2
        }
    }
    tie_gate m5 0 0
    tie_gate m5 [expr {$last - 1}] $last

    # Gates of M5A and M5B: vbpb through a via on the gate contact onto a metal2 bar just
    # under it, vbpa down a metal1 stub over the channel onto a metal2 bar lower down. Both bars
    # turn up west of the row and run to the west edge over the vbp bar, vbpa in the lower lane.
    # M5's gates join the vbp bar above (see stage2.tcl).
    lassign [row_get m5 pad] p q
    set y_vbpb [expr {$q - 0.215}]
    set y_vbpa [expr {$y_vbpb - 0.585}]
    set lane_end [dict create vbpa 0 vbpb 0]
    foreach j [lsearch -all -regexp $tail_roles {^[bc]$}] {
        set x [gate m5 $j]
        if {[lindex $tail_roles $j] eq "b"} {
            set net vbpa
            rect m1 [expr {$x - 0.215}] [expr {$y_vbpa - 0.215}] [expr {$x + 0.215}] $p
        } else {
            set net vbpb
            rect m1 [expr {$x - 0.215}] [expr {$y_vbpb - 0.215}] [expr {$x + 0.215}] $q
        }
        via1 $x [set y_$net]
        dict set lane_end $net [expr {max([dict get $lane_end $net], $x + 0.2)}]
    }
    foreach net {vbpa vbpb} jog [list [expr {$xm5 - 1.5}] [expr {$xm5 - 0.55}]] {
        set y [set y_$net]
        set lane [set ${net}_pin]
        rect m2 $jog [expr {$y - 0.185}] [dict get $lane_end $net] [expr {$y + 0.185}]
        rect m2 $jog [expr {$y - 0.185}] [expr {$jog + 0.37}] [expr {$lane + 0.18}]
        rect m2 0 [expr {$lane - 0.18}] [expr {$jog + 0.37}] [expr {$lane + 0.18}]
    }

    # Well taps at both ends of the row, onto the vdd strap, and the vdd riser through the M7 row
    foreach x [list [expr {$xm5 - 0.87}] [expr {$tail_right + 0.46}]] {
        tap_strip nsd nsc $x [expr {$ym5 + 0.15}] [expr {$x + 0.41}] [expr {$ym5 + 9.85}]
        mcon [expr {$x + 0.12}] [expr {$vdd_y - 0.3}] [expr {$x + 0.29}] [expr {$vdd_y + 0.3}]
        via1 [expr {$x + 0.205}] $vdd_y 0.6
    }
    rect m2 [expr {$xm5 - 0.97}] [expr {$vdd_y - 0.75}] [expr {$xm5 + 0.1}] [expr {$vdd_y + 0.75}]
    rect nwell [expr {$xm5 - 1.07}] [expr {$ym5 - 0.45}] [expr {$tail_right + 1.26}] 73.7
    via2 [expr {$tail_right + 1.41}] $vdd_y 1.0 0.3
    rect m3 [expr {$tail_right + 1.21}] $vdd_y [expr {$tail_right + 1.61}] 85.3
    via2 [expr {$tail_right + 1.41}] 84.9 0.8 0.3
}
