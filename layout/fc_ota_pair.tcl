# fc_ota_pair: PMOS input pair of fc_ota, a cross-coupled quad with dummies

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here procs.tcl]

proc draw_pair {root} {
    source [lay::design_file $root]
    if {$pair(units) != 2 || $pair(dummies) != 4} {
        error "the quad holds 2 units a side and 4 dummies, not $pair(units) and $pair(dummies)"
    }

    set top fc_ota_pair
    load $top -silent

    # unit
    set unit [lay::device sky130_fd_pr__pfet_g5v0d10v5 \
        w [expr {double($pair(w)) / $pair(nf)}] l $pair(l) nf $pair(nf) m 1 \
        guard 0 topc 0 botc 1]
    set outline [lay::mos_outline $unit]
    lassign [dict get $outline diffusion] - - diff_x2 diff_y2
    lassign [dict get $outline poly] - - - poly_y2
    lassign [dict get $outline contacts] contact_y1
    set columns [dict get $outline columns]

    # sizes
    set bar_h 0.4
    set wire 0.2
    set clearance 0.15
    set cross_x 0.3
    set strap_w 0.5
    set fold_inner 0.5
    set fold_outer 1.4
    set track_h 0.5
    set track_gap 0.4
    set pin_w 0.5
    set via_half 0.16
    # ring spacings are the kit's least for 5 V: diff/tap.3, diff/tap.20 and diff/tap.19
    set ring_w 0.29
    set ring_space 0.27
    set ring_gap 0.76
    set well_over 0.33
    # Magic's GDS grows the thick-oxide marker this far past the outer ring, and
    # that sets the outline, so the pins reach out to it.
    set outline_margin 0.185

    # rows
    # The bottom row is the top row flipped, so both rows turn their gate contacts
    # to the channel between them, where the gates are wired.
    set bar_rel [lay::gate_bar $outline 0 0 0 $bar_h]
    lassign $bar_rel - bar_y1_rel - bar_y2_rel
    if {$bar_y2_rel > [lindex [dict get $outline diffusion] 1]} {
        error "the gate contacts of $unit are not below its diffusion"
    }
    set row_y [expr {$wire / 2.0 + $clearance - $bar_y1_rel}]
    set units {}
    foreach kinds {{D A B D} {D B A D}} y [list $row_y [expr {-$row_y}]] orientation {0 v} suffix {1 2} {
        foreach placed [lay::mos_row $unit $outline $kinds 0 $y $orientation $suffix] {
            lappend units [list {*}$placed $y $orientation]
        }
    }
    set row_half [expr {[lindex [lsort -real -index 2 $units] end 2] + $diff_x2}]

    # rings and well
    set inner_x [expr {$row_half + $ring_space}]
    set inner_y [expr {$row_y + max($diff_y2 + $ring_space, $poly_y2 + $clearance)}]
    set ntap_x [expr {$inner_x + $ring_w}]
    set ntap_y [expr {$inner_y + $ring_w}]
    set edge_x [expr {$ntap_x + $ring_gap + $ring_w}]
    set edge_y [expr {$ntap_y + $ring_gap + $ring_w}]
    set cell_x [expr {$edge_x + $outline_margin}]
    set cell_y [expr {$edge_y + $outline_margin}]
    lay::rect nwell {*}[lay::grown [list -$ntap_x -$ntap_y $ntap_x $ntap_y] $well_over]
    lay::tap_ring -$ntap_x -$ntap_y $ntap_x $ntap_y $ring_w mvnsd mvnsc
    lay::tap_ring -$edge_x -$edge_y $edge_x $edge_y $ring_w mvpsd mvpsc
    set ring_x [expr {$inner_x + $ring_w / 2.0}]
    set ring_y [expr {$inner_y + $ring_w / 2.0}]

    # source and drain tracks
    set drain_rel [list $contact_y1 [expr {$contact_y1 + $track_h}]]
    set source_rel [list [expr {[lindex $drain_rel 1] + $track_gap}] \
        [expr {[lindex $drain_rel 1] + $track_gap + $track_h}]]
    foreach unit_place $units {
        lassign $unit_place kind - x y orientation
        lassign [lay::placed [list 0 [lindex $drain_rel 0] 0 [lindex $drain_rel 1]] 0 $y $orientation] - drain_y1 - drain_y2
        lassign [lay::placed [list 0 [lindex $source_rel 0] 0 [lindex $source_rel 1]] 0 $y $orientation] - source_y1 - source_y2

        set drains {}
        foreach {source drain} $columns {
            lay::track_via m1 m2 [expr {$x + $source}] $source_y1 $source_y2
            if {$drain eq ""} {
                continue
            }
            if {$kind eq "D"} {
                lay::track_via m1 m2 [expr {$x + $drain}] $source_y1 $source_y2
            } else {
                lay::track_via m1 m2 [expr {$x + $drain}] $drain_y1 $drain_y2
                lappend drains [expr {$x + $drain}]
            }
        }

        # source track across the row, onto the n+ ring at both ends
        if {$kind eq "D" && $x < 0} {
            lay::rect m2 -$ring_x $source_y1 $ring_x $source_y2
            lay::track_via m1 m2 -$ring_x $source_y1 $source_y2
            lay::track_via m1 m2 $ring_x $source_y1 $source_y2
        }

        # drain track out to its strap by the centre line
        if {$kind ne "D"} {
            set side [expr {$x < 0 ? -1 : 1}]
            set strap_x [expr {$side * ($y > 0 ? $fold_inner : $fold_outer)}]
            # The track spans every drain as well as the strap, because at short
            # lengths the innermost drain column lies nearer the centre than fold_outer.
            set track_x1 [expr {min($strap_x, [tcl::mathfunc::min {*}$drains] - $via_half)}]
            set track_x2 [expr {max($strap_x, [tcl::mathfunc::max {*}$drains] + $via_half)}]
            lay::rect m2 $track_x1 $drain_y1 $track_x2 $drain_y2
            lay::track_via m2 m3 $strap_x $drain_y1 $drain_y2
        }

        # gate bar; the dummies' bars run out to the n+ ring
        lassign [lay::gate_bar $outline $x $y $orientation $bar_h] bar_x1 bar_y1 bar_x2 bar_y2
        if {$kind eq "D"} {
            if {$x < 0} {
                set bar_x1 -$ntap_x
            } else {
                set bar_x2 $ntap_x
            }
        } elseif {$x < 0} {
            set bar_x2 [expr {-$cross_x + $via_half}]
        } else {
            set bar_x1 [expr {$cross_x - $via_half}]
        }
        lay::rect m1 $bar_x1 $bar_y1 $bar_x2 $bar_y2
    }

    # gate crossing
    # INP goes from the upper left bar to the lower right one on metal2, and INN
    # from the lower left to the upper right on metal1, so all other wiring is an
    # exact mirror image with A and B exchanged.
    set bar_low [expr {$row_y + $bar_y1_rel}]
    set bar_high [expr {$row_y + $bar_y2_rel}]
    set bar_y [expr {($bar_low + $bar_high) / 2.0}]
    set half [expr {$wire / 2.0}]
    lay::via_at m1 m2 -$cross_x $bar_y
    lay::via_at m1 m2 $cross_x -$bar_y
    lay::vwire m2 -$cross_x $wire -$half $bar_y
    lay::hwire m2 0 $wire [expr {-$cross_x - $half}] [expr {$cross_x + $half}]
    lay::vwire m2 $cross_x $wire -$bar_y $half
    lay::vwire m1 -$cross_x $wire -$bar_low $half
    lay::hwire m1 0 $wire [expr {-$cross_x - $half}] [expr {$cross_x + $half}]
    lay::vwire m1 $cross_x $wire -$half $bar_low

    # drain crossing
    # Metal3 straps by the centre line meet on metal4 links, FOLDN's above the
    # centre and FOLDP's below it.
    set strap_half [expr {$strap_w / 2.0}]
    set link_y [expr {$clearance + $strap_half}]
    set drain_top [expr {$row_y + [lindex $drain_rel 1]}]
    foreach side {-1 1} {
        set inner [expr {$side * $fold_inner}]
        set outer [expr {-$side * $fold_outer}]
        set y [expr {-$side * $link_y}]
        lay::vwire m3 $inner $strap_w [expr {$y - $strap_half}] $drain_top
        lay::vwire m3 $outer $strap_w -$cell_y [expr {$y + $strap_half}]
        lay::hwire m4 $y $strap_w [expr {min($inner, $outer) - $strap_half}] [expr {max($inner, $outer) + $strap_half}]
        lay::via_at m3 m4 $inner $y
        lay::via_at m3 m4 $outer $y
    }

    # pins
    lay::via_at m1 m2 $cross_x $bar_y
    lay::rect m2 -$cell_x $bar_low [expr {-$cross_x + $via_half}] $bar_high
    lay::rect m2 [expr {$cross_x - $via_half}] $bar_low $cell_x $bar_high
    lay::pin INP m2 -$cell_x $bar_low [expr {-$cell_x + $pin_w}] $bar_high 1
    lay::pin INN m2 [expr {$cell_x - $pin_w}] $bar_low $cell_x $bar_high 2
    lay::pin FOLDN m3 [expr {$fold_outer - $strap_half}] -$cell_y [expr {$fold_outer + $strap_half}] [expr {-$cell_y + $pin_w}] 3
    lay::pin FOLDP m3 [expr {-$fold_outer - $strap_half}] -$cell_y [expr {-$fold_outer + $strap_half}] [expr {-$cell_y + $pin_w}] 4
    lay::via_at m1 m2 0 $ring_y
    lay::vwire m2 0 $strap_w [expr {$ring_y - $via_half}] $cell_y
    lay::pin TAIL m2 -$strap_half [expr {$cell_y - $pin_w}] $strap_half $cell_y 5
    lay::rect m1 [expr {$edge_x - $ring_w}] [expr {-$pin_w / 2.0}] $cell_x [expr {$pin_w / 2.0}]
    lay::pin VSS m1 -$cell_x [expr {-$pin_w / 2.0}] [expr {-$edge_x + $ring_w}] [expr {$pin_w / 2.0}] 6

    lay::write_out $top
}

if {[catch {draw_pair $root} message]} {
    puts stderr "fc_ota_pair: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
