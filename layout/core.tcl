# Amplifier core, drawn flat: pair.tcl, stage2.tcl and comp.tcl paint their groups into cell core

set here [file dirname [file normalize [info script]]]
drc off
load core

namespace eval core {
    # Outline, vss rail along the bottom edge and vdd rail along the top edge
    variable width 84.4
    variable height 85.5
    variable vss_top 1.0
    variable vdd_bottom 84.3

    # vout bus along the bottom, from the pin at the left edge to the trunk at the right edge
    variable bus_bottom 1.6
    variable bus_top 3.0
    variable trunk_left 83.4

    # v1 trunk between the columns, from the pair's channel down to the M6 gate bar
    variable v1_left 42.4
    variable v1_right 42.7

    # Row geometry, one dict for each placed row (see row)
    variable rows [dict create]

    proc setbox {x1 y1 x2 y2} {
        set corners [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                         [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
        box {*}[lmap v $corners {format %.3fum $v}]
    }

    proc rect {layer x1 y1 x2 y2} {
        setbox $x1 $y1 $x2 $y2
        paint $layer
    }

    # Vias centred on x y, at least the kit's minimum size
    proc via1 {x y {h 0.26} {w 0.26}} {
        setbox [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
        sky130::via1_draw
    }

    proc via2 {x y {h 0.28} {w 0.28}} {
        setbox [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
        sky130::via2_draw
    }

    proc via3 {x y {h 0.32} {w 0.32}} {
        setbox [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
        sky130::via3_draw
    }

    proc mcon {x1 y1 x2 y2} {
        setbox $x1 $y1 $x2 $y2
        sky130::mcon_draw vert
    }

    # Tap ring 0.41 um wide, contacted all round, outer edge given
    proc ring {diff contact x1 y1 x2 y2} {
        set w 0.41
        foreach {layer inset width} [list $diff 0 $w li 0.12 0.17] {
            set a [expr {$x1 + $inset}]
            set b [expr {$y1 + $inset}]
            set c [expr {$x2 - $inset}]
            set d [expr {$y2 - $inset}]
            rect $layer $a $b $c [expr {$b + $width}]
            rect $layer $a [expr {$d - $width}] $c $d
            rect $layer $a $b [expr {$a + $width}] $d
            rect $layer [expr {$c - $width}] $b $c $d
        }
        rect $contact [expr {$x1 + 0.5}] [expr {$y1 + 0.12}] [expr {$x2 - 0.5}] [expr {$y1 + 0.29}]
        rect $contact [expr {$x1 + 0.5}] [expr {$y2 - 0.29}] [expr {$x2 - 0.5}] [expr {$y2 - 0.12}]
        rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.5}] [expr {$x1 + 0.29}] [expr {$y2 - 0.5}]
        rect $contact [expr {$x2 - 0.29}] [expr {$y1 + 0.5}] [expr {$x2 - 0.12}] [expr {$y2 - 0.5}]
    }

    # Tap strip 0.41 um wide, contacted along its length
    proc tap_strip {diff contact x1 y1 x2 y2} {
        rect $diff $x1 $y1 $x2 $y2
        if {$x2 - $x1 > $y2 - $y1} {
            rect li [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
            rect $contact [expr {$x1 + 0.5}] [expr {$y1 + 0.12}] [expr {$x2 - 0.5}] [expr {$y2 - 0.12}]
        } else {
            rect li [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
            rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.5}] [expr {$x2 - 0.12}] [expr {$y2 - 0.5}]
        }
    }

    # Kit device with its origin at x y
    proc device {name x y type args} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
        identify $name
    }

    # A row of fingers on one diffusion whose lower left corner is x y, gate contacts on
    # the side given (top or bottom) and no guard ring. Parameters: w and l of one finger, nf.
    # The generator centres the finger outline with its gate contact, so the diffusion sits
    # 0.18 um (pfet) or 0.155 um (nfet) off the cell origin, towards the side without contacts.
    proc row {name type x y side args} {
        variable rows
        set w [dict get $args w]
        set l [dict get $args l]
        set nf [dict get $args nf]
        set pitch [expr {$l + 0.29}]
        set pfet [string match pfet* $type]
        set shift [expr {$pfet ? 0.18 : 0.155}]
        set top [expr {$side eq "top"}]
        set ox [expr {$x + ($nf * $pitch + 0.29) / 2.0}]
        set oy [expr {$y + $w / 2.0 + ($top ? $shift : -$shift)}]
        device $name $ox $oy $type {*}$args guard 0 topc $top botc [expr {!$top}]

        # Metal1 band of the gate contacts
        set gap [expr {$pfet ? 0.205 : 0.16}]
        if {$top} {
            set pad [list [expr {$y + $w + $gap}] [expr {$y + $w + $gap + 0.23}]]
        } else {
            set pad [list [expr {$y - $gap - 0.23}] [expr {$y - $gap}]]
        }
        dict set rows $name [dict create x $x y $y w $w l $l nf $nf pitch $pitch side $side pad $pad]
    }

    proc row_get {name key} {
        variable rows
        return [dict get $rows $name $key]
    }

    # Centre of strip k (source or drain) and of gate j
    proc strip {name k} {
        return [expr {[row_get $name x] + 0.145 + $k * [row_get $name pitch]}]
    }

    proc gate {name j} {
        return [expr {[row_get $name x] + 0.145 + ($j + 0.5) * [row_get $name pitch]}]
    }

    # Extent of the diffusion in y, and of the metal1 contact of gate j in x
    proc span {name} {
        set y [row_get $name y]
        return [list $y [expr {$y + [row_get $name w]}]]
    }

    proc pad_x {name j} {
        set half [expr {[row_get $name l] / 2.0 - 0.02}]
        set x [gate $name $j]
        return [list [expr {$x - $half}] [expr {$x + $half}]]
    }

    # Strip nets of a row from its finger roles: a finger's source is the strip
    # it shares with the finger before, starting from source on the left
    proc strip_nets {roles source drains} {
        set nets [list $source]
        foreach role $roles {
            if {[lindex $nets end] eq $source} {
                lappend nets [dict get $drains $role]
            } else {
                lappend nets $source
            }
        }
        return $nets
    }

    # Ties the gate contact of finger j to strip k at the contact band
    proc tie_gate {name j k} {
        lassign [pad_x $name $j] a b
        lassign [row_get $name pad] p q
        lassign [span $name] bottom top
        set x [strip $name $k]
        rect m1 [expr {min($a, $x - 0.115)}] $p [expr {max($b, $x + 0.115)}] $q
        if {[row_get $name side] eq "top"} {
            rect m1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] $q
        } else {
            rect m1 [expr {$x - 0.115}] $p [expr {$x + 0.115}] [expr {$bottom + 0.1}]
        }
    }

    # Labels sit on metal drawn here; ports get their index
    proc net_label {name layer x1 y1 x2 y2 {index 0}} {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        if {$index > 0} {
            port make $index
        }
    }
}

foreach group {pair stage2 comp} {
    source [file join $here $group.tcl]
}

namespace eval core {
    # vss rail, stitched on metal1 and metal2
    rect m1 0 0 $width $vss_top
    rect m2 0 0 $width $vss_top
    for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
        via1 $x 0.5 0.6
    }

    # vdd rail over the n-tap strip of the pfet well
    rect m1 0 $vdd_bottom $width $height
    rect m2 0 $vdd_bottom $width $height
    for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
        via1 $x [expr {($vdd_bottom + $height) / 2.0}] 0.6
    }

    # v1 on metal1 only: pair channel, trunk, mirror channel and M6 gate bar
    rect m1 $v1_left $v1_bar_bottom $v1_right $pair_channel_top

    # vout bus: M6 drains along the bottom, Cc tap, trunk up the right edge to the M7 drains
    rect m2 0 $bus_bottom $width $bus_top
    rect m3 $trunk_left $bus_bottom $width $m7_drain_top
    via2 [expr {($trunk_left + $width) / 2.0}] [expr {($bus_bottom + $bus_top) / 2.0}] 1.0 0.8
    via2 [expr {($trunk_left + $width) / 2.0}] [expr {($m7_drain_bottom + $m7_drain_top) / 2.0}] 1.2 0.8

    # vss strap up the right side to the mirror's source straps
    rect m1 82.7 0 83.2 [expr {$mirror_strap_high + 0.45}]
    foreach y [list $mirror_strap_low $mirror_strap_high] {
        via1 82.95 $y 0.6
    }

    # Substrate ring of the pair to vss, down the left edge onto its bottom bar
    rect m1 0 0 0.4 36.8
    rect m1 0 36.4 3.2 36.8

    # Ports, in the order of the schematic
    net_label vdd m2 0 $vdd_bottom $width $height 1
    net_label vss m1 0 0 $width $vss_top 2
    net_label inp m2 0 [expr {$inp_pin - 0.25}] 0.5 [expr {$inp_pin + 0.25}] 3
    net_label inn m2 0 [expr {$inn_pin - 0.25}] 0.5 [expr {$inn_pin + 0.25}] 4
    net_label vbp m1 [expr {$width - 0.5}] $vbp_bottom $width [expr {$vbp_bottom + 0.3}] 5
    net_label vbpa m2 0 [expr {$vbpa_pin - 0.18}] 0.5 [expr {$vbpa_pin + 0.18}] 6
    net_label vbpb m2 0 [expr {$vbpb_pin - 0.18}] 0.5 [expr {$vbpb_pin + 0.18}] 7
    net_label pd m2 [expr {$width - 0.5}] $pd_bottom $width [expr {$pd_bottom + 0.36}] 8
    net_label vout m2 0 $bus_bottom 1.0 $bus_top 9

    # Nets that the benches probe
    net_label v1 m1 $v1_left 20.0 $v1_right 21.0
    net_label tail m2 $tail_trunk_x1 [expr {$ytop - 1.0}] $tail_trunk_x2 $ytop
    net_label mirror m2 40.4 50.0 40.9 51.0
    net_label vc m4 44.7 15.0 45.3 16.0
    net_label vz m3 43.45 20.0 43.75 21.0
    net_label vr m2 56.0 [expr {$vr_y - 0.18}] 57.0 [expr {$vr_y + 0.18}]
}

select top cell
gds write core.gds
puts "core.gds written"
quit -noprompt
