# Op-amp first stage with its input pair, mirror load and tail source M5

namespace eval pair {

    proc setbox {x1 y1 x2 y2} {
        set corners [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                         [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
        box {*}[lmap v $corners {format %.3fum $v}]
    }

    proc rect {layer args} {
        setbox {*}$args
        paint $layer
    }

    proc via1 {x y {h 0.26}} {
        setbox [expr {$x - 0.13}] [expr {$y - $h / 2}] [expr {$x + 0.13}] [expr {$y + $h / 2}]
        sky130::via1_draw
    }

    proc mcon {args} {
        setbox {*}$args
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

    # Kit device with its origin at x y
    proc device {name x y type args} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
        identify $name
    }

    proc pin {name layer x1 y1 x2 y2 index} {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make $index
    }

    proc draw {} {
        set previous [cellname list window]
        load pair

        # Cell outline is 0..47 um by 0..67.2 um, rows centred on cx
        set right 47.0
        set cx 23.5
        set ymirror 9.5
        set ybottom 28.3
        set ytop 44.9
        set ym5 61.1
        set xm5 40.0
        set top 67.2
        set mirror_x 4.65
        set link(inn) 0.75
        set link(inp) 1.95
        set gate_rail(inn) 8.55
        set gate_rail(inp) 9.35

        # The generator centres each finger outline with its gate contact,
        # so with contacts on one side only the diffusion sits 0.18 um
        # (pfet) or 0.155 um (nfet) off the origin. Rows are placed by
        # diffusion centre.
        set pair_rows {w 15 l 3 guard 0}
        device pair_top $cx [expr {$ytop + 0.18}] pfet_01v8_lvt {*}$pair_rows nf 8 topc 1 botc 0
        device pair_bottom $cx [expr {$ybottom - 0.18}] pfet_01v8_lvt {*}$pair_rows nf 8 topc 0 botc 1
        foreach side {-1 1} tag {left right} {
            set x [expr {$cx + $side * 15.395}]
            device dummy_top_$tag $x [expr {$ytop + 0.18}] pfet_01v8_lvt {*}$pair_rows nf 1 topc 1 botc 0
            device dummy_bottom_$tag $x [expr {$ybottom - 0.18}] pfet_01v8_lvt {*}$pair_rows nf 1 topc 0 botc 1
        }

        set mirror_row {w 15 l 4 guard 0 topc 0 botc 1}
        device mirror $cx [expr {$ymirror - 0.155}] nfet_01v8 {*}$mirror_row nf 8
        foreach side {-1 1} tag {left right} {
            device dummy_mirror_$tag [expr {$cx + $side * 19.895}] [expr {$ymirror - 0.155}] \
                nfet_01v8 {*}$mirror_row nf 1
        }

        device m5 $xm5 $ym5 pfet_01v8 w 10 l 2 nf 5

        # Pair well, tail ring and the tap strip between the rows
        rect nwell [expr {$cx - 18.2}] [expr {$ybottom - 8.75}] [expr {$cx + 18.2}] [expr {$ytop + 8.75}]
        ring nsd nsc [expr {$cx - 17.995}] [expr {$ybottom - 8.56}] [expr {$cx + 17.995}] [expr {$ytop + 8.56}]
        rect nsd [expr {$cx - 17.995}] [expr {$ytop - 8.31}] [expr {$cx + 17.995}] [expr {$ytop - 7.9}]
        rect li [expr {$cx - 17.875}] [expr {$ytop - 8.19}] [expr {$cx + 17.875}] [expr {$ytop - 8.02}]
        rect nsc [expr {$cx - 17.495}] [expr {$ytop - 8.19}] [expr {$cx + 17.495}] [expr {$ytop - 8.02}]

        # Mirror substrate ring and M5 well out to the right edge
        ring psd psc [expr {$cx - 22.995}] [expr {$ymirror - 8.81}] [expr {$cx + 22.995}] [expr {$ymirror + 8.31}]
        rect nwell $xm5 [expr {$ym5 - 6.095}] $right [expr {$ym5 + 6.095}]

        # Pair rows: quad A B B A over B A A B, A = M1, B = M2
        set pitch 3.29
        set row(top) [list $ytop 1 {tail mirror tail v1 tail v1 tail mirror tail} \
                          {inn inn inp inp inp inp inn inn}]
        set row(bottom) [list $ybottom -1 {tail v1 tail mirror tail mirror tail v1 tail} \
                             {inp inp inn inn inn inn inp inp}]
        foreach r {top bottom} {
            lassign $row($r) y s strips gates

            # Gate rails over the ring, inn nearer than inp
            foreach net {inn inp} {
                set rail($net) [expr {$y + $s * $gate_rail($net)}]
            }
            for {set j 0} {$j < 8} {incr j} {
                set x [expr {$cx + ($j - 3.5) * $pitch}]
                set net [lindex $gates $j]
                rect m1 [expr {$x - 0.15}] [expr {$y + $s * 7.705}] [expr {$x + 0.15}] [expr {$rail($net) + $s * 0.25}]
                via1 $x $rail($net)
                set reach($net) $x
            }
            foreach net {inn inp} {
                rect m2 0 [expr {$rail($net) - 0.25}] [expr {$reach($net) + 0.25}] [expr {$rail($net) + 0.25}]
            }

            # Drain and source rails over the row
            set tail_y [expr {$y + $s * 4.0}]
            set mirror_y [expr {$y - $s * 1.0}]
            rect m2 [expr {$cx - 17.25}] [expr {$tail_y - 0.5}] [expr {$cx + 18.1}] [expr {$tail_y + 0.5}]
            for {set k 0} {$k < 9} {incr k} {
                set x [expr {$cx + ($k - 4) * $pitch}]
                switch [lindex $strips $k] {
                    tail {via1 $x $tail_y 0.9}
                    mirror {
                        rect m2 $mirror_x [expr {$mirror_y - 0.25}] [expr {$x + 0.2}] [expr {$mirror_y + 0.25}]
                        via1 $x $mirror_y 0.4
                    }
                    v1 {
                        # v1 drains run into the channel between the rows
                        rect m1 [expr {$x - 0.115}] [expr {$y - $s * 7.4}] [expr {$x + 0.115}] [expr {$ytop - 8.8}]
                    }
                }
            }
            via1 $mirror_x $mirror_y 0.4

            # Dummies: gate tied to the outer strip, both strips on tail
            foreach side {-1 1} {
                set x [expr {$cx + $side * 15.395}]
                rect m1 [expr {$x + $side * 1.3}] [expr {$y + $s * 7.3}] [expr {$x + $side * 1.76}] [expr {$y + $s * 7.935}]
                via1 [expr {$x - 1.645}] $tail_y 0.9
                via1 [expr {$x + 1.645}] $tail_y 0.9
            }
        }

        # Gate links at the left edge
        foreach net {inn inp} {
            set x $link($net)
            set dy $gate_rail($net)
            rect m1 [expr {$x - 0.15}] [expr {$ybottom - $dy - 0.25}] [expr {$x + 0.15}] [expr {$ytop + $dy + 0.25}]
            via1 $x [expr {$ybottom - $dy}]
            via1 $x [expr {$ytop + $dy}]
        }

        # Mirror row: M3 on the outer drains, M4 on the inner ones
        set pitch 4.29
        rect m1 [expr {$cx - 16.995}] [expr {$ymirror - 7.89}] [expr {$cx + 16.995}] [expr {$ymirror - 7.66}]
        rect m2 0 [expr {$ymirror - 5.0}] $right [expr {$ymirror - 3.0}]
        foreach k {0 1 2 3 4 5 6 7 8} net {vss mirror vss v1 vss v1 vss mirror vss} {
            set x [expr {$cx + ($k - 4) * $pitch}]
            switch $net {
                vss {via1 $x [expr {$ymirror - 4.0}] 1.9}
                mirror {rect m1 [expr {$x - 0.115}] [expr {$ymirror - 7.7}] [expr {$x + 0.115}] [expr {$ymirror - 7.4}]}
                v1 {rect m1 [expr {$x - 0.115}] [expr {$ymirror + 7.4}] [expr {$x + 0.115}] [expr {$ymirror + 8.9}]}
            }
        }
        foreach side {-1 1} {
            set x [expr {$cx + $side * 19.895}]
            rect m1 [expr {$x + $side * 1.8}] [expr {$ymirror - 7.89}] [expr {$x + $side * 2.26}] [expr {$ymirror - 7.3}]
            via1 [expr {$x - 2.145}] [expr {$ymirror - 4.0}] 1.9
            via1 [expr {$x + 2.145}] [expr {$ymirror - 4.0}] 1.9
        }

        # Mirror trunk from the pair rails to the M3 drain
        set x [expr {$cx - 12.87}]
        rect m1 [expr {$x - 0.115}] [expr {$ymirror + 7.4}] [expr {$x + 0.115}] [expr {$ymirror + 8.9}]
        rect m1 [expr {$mirror_x - 0.15}] [expr {$ymirror + 8.6}] [expr {$x + 0.115}] [expr {$ymirror + 8.9}]
        rect m1 [expr {$mirror_x - 0.15}] [expr {$ymirror + 8.6}] [expr {$mirror_x + 0.15}] [expr {$ytop - 0.75}]

        # v1: channel rail, trunk east of the pair, rail over the mirror row
        set x [expr {$cx + 18.7}]
        rect m1 [expr {$cx - 9.985}] [expr {$ytop - 8.8}] [expr {$x + 0.3}] [expr {$ytop - 8.5}]
        rect m1 $x [expr {$ymirror + 8.6}] [expr {$x + 0.3}] [expr {$ytop - 8.5}]
        rect m1 [expr {$cx - 4.405}] [expr {$ymirror + 8.6}] $right [expr {$ymirror + 8.9}]

        # Tail trunk over the east side of the ring, up to M5
        set x [expr {$cx + 17.79}]
        rect m2 [expr {$x - 0.3}] [expr {$ybottom - 4.5}] [expr {$x + 0.3}] [expr {$ym5 - 2.0}]
        foreach y [list [expr {$ybottom - 4.0}] [expr {$ytop + 4.0}]] {
            mcon [expr {$x - 0.085}] [expr {$y - 0.3}] [expr {$x + 0.085}] [expr {$y + 0.3}]
            via1 $x $y
        }

        # M5: strips 0 2 4 on tail, 1 3 5 on vdd, ring tied to strip 5
        rect m2 [expr {$xm5 - 5.925}] [expr {$ym5 - 4.0}] [expr {$xm5 + 3.635}] [expr {$ym5 - 2.0}]
        foreach k {0 1 2 3 4 5} {
            set x [expr {$xm5 + ($k - 2.5) * 2.29}]
            if {$k % 2 == 0} {
                via1 $x [expr {$ym5 - 3.0}] 1.8
            } else {
                via1 $x [expr {$ym5 + 3.0}] 3.6
            }
        }
        rect li [expr {$xm5 + 5.64}] [expr {$ym5 - 1.0}] [expr {$xm5 + 6.38}] [expr {$ym5 + 1.0}]
        rect m1 [expr {$xm5 - 5.56}] [expr {$ym5 + 5.205}] $right [expr {$ym5 + 5.435}]

        # Edge straps
        rect m2 0 [expr {$ym5 + 1.0}] $right $top
        rect m1 0 0 $right 1.2
        mcon [expr {$cx - 22.3}] 0.81 [expr {$cx + 22.3}] 0.98
        foreach x [list 0.2 [expr {$right - 0.2}]] {
            rect m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$ymirror - 3.0}]
            via1 $x 0.6
        }

        # Ports
        pin vdd m2 [expr {$right - 1.0}] [expr {$ym5 + 1.0}] $right $top 1
        pin vss m1 [expr {$right - 1.0}] 0 $right 1.2 2
        pin inp m2 0 [expr {$ytop + 9.1}] 0.5 [expr {$ytop + 9.6}] 3
        pin inn m2 0 [expr {$ytop + 8.3}] 0.5 [expr {$ytop + 8.8}] 4
        pin vbp m1 [expr {$right - 0.5}] [expr {$ym5 + 5.205}] $right [expr {$ym5 + 5.435}] 5
        pin v1 m1 [expr {$right - 0.5}] [expr {$ymirror + 8.6}] $right [expr {$ymirror + 8.9}] 6
        pin tail m2 [expr {$cx + 17.49}] [expr {$ytop + 9.5}] [expr {$cx + 18.09}] [expr {$ytop + 10.0}] 7
        pin mirror m1 [expr {$mirror_x - 0.15}] [expr {$ybottom + 1.5}] [expr {$mirror_x + 0.15}] [expr {$ybottom + 2.5}] 8

        if {$previous ne "" && $previous ne "(UNNAMED)"} {
            load $previous
        }
    }
}

pair::draw
