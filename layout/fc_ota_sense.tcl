# fc_ota_sense: sense lines of fc_ota, interleaved segment by segment, with their bridging capacitors

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here procs.tcl]

proc draw_sense {root} {
    source [lay::design_file $root]
    set segments $sense_res(segments)
    # Both ends of a line with an even count lie at the bottom, next to the capacitors
    if {$segments < 2 || $segments % 2} {
        error "each line needs an even number of segments, not $segments"
    }
    if {$sense_cap(m) != 1} {
        error "one capacitor a side is drawn, not $sense_cap(m)"
    }
    set count [expr {2 * $segments + 2}]

    set top fc_ota_sense
    load $top -silent

    # sizes
    # The generator spaces segments 0.48 um apart; 0.21 um is clean in both DRC decks.
    set res_spacing 0.21
    set pitch 0.56
    set track_h 0.2
    set clearance 0.14
    set via_half 0.16
    set strap_w 0.32
    set pin_w 0.5
    set plate_gap 2.0
    set bridge_h 1.0
    set axis_w 0.6
    set channel 0.6
    set bar_gap 0.7
    set bar_w 0.3
    set cap_gap 1.6
    # ring spacings: xhrpoly to tap (poly.9) and the 5 V tap width
    set ring_space 0.48
    set ring_w 0.29
    # Magic's GDS grows the thick-oxide marker 0.185 um past the ring and then
    # widens it to its least width of 0.84 um, so the marker, which sets the
    # outline, can reach this far past the ring
    set outline_margin 0.275

    # segments
    set line [lay::device sky130_fd_pr__res_xhigh_po_0p35 \
        w $sense_res(w) l [expr {double($sense_res(l)) / $segments}] nx $count \
        res_spacing $res_spacing guard 0]
    lay::place $line lines 0 0
    set outline [lay::resistor_outline $line]
    set columns [dict get $outline columns]
    if {[llength $columns] != $count} {
        error "$line has [llength $columns] segments, not $count"
    }
    for {set index 1} {$index < $count} {incr index} {
        set step [expr {[lindex $columns $index 0] - [lindex $columns [expr {$index - 1}] 0]}]
        if {abs($step - $pitch) > 1e-3} {
            error "segments $index apart by $step um, not $pitch"
        }
    }
    lassign [dict get $outline heads] head_x1 head_y1 head_x2 head_y2

    # chains
    # Columns run D A B A B ... A B D. Line A starts at OUTP in column 1 and runs
    # right, line B starts at OUTN in the last B column and runs left, so B is A
    # mirrored. Each segment is entered at the end where the last one left.
    set last [expr {$count - 2}]
    set chains {}
    foreach first [list 1 $last] step {2 -2} {
        set chain {}
        for {set k 0} {$k < $segments} {incr k} {
            lappend chain [expr {$first + $k * $step}]
        }
        lappend chains $chain
    }
    lassign $chains chain_a chain_b

    # pads
    set pads {}
    foreach column $columns {
        lassign $column x bottom top_pad
        lappend pads [dict create bottom $bottom top $top_pad x $x]
    }
    set pad_outer [lindex $columns 0 2 3]
    if {abs([lindex $columns 0 1 1] + $pad_outer) > 1e-3} {
        error "the end contacts of $line are not centred on its origin"
    }

    # joints
    # Each joint overlaps one joint of the other line at the same end, and the two
    # take different metals: metal1 beyond the pads, because a wire between two
    # pads has no room, and metal2 over them. Line A takes metal1 left of the axis
    # and line B right of it, so the lines are mirror images but for the pair on
    # the axis.
    set axis [expr {($count - 1) / 2.0}]
    set track_in [expr {$pad_outer + $clearance}]
    set track_out [expr {$track_in + $track_h}]
    foreach chain [list $chain_a $chain_b] line {a b} {
        for {set k 0} {$k < $segments - 1} {incr k} {
            set one [lindex $chain $k]
            set other [lindex $chain [expr {$k + 1}]]
            set x1 [expr {min($one, $other)}]
            set x2 [expr {max($one, $other)}]
            set pair_low [expr {$line eq "a" ? $x1 : $x1 - 1}]
            set on_left [expr {$pair_low + 1.5 <= $axis}]
            set layer [expr {($line eq "a") == $on_left ? "m1" : "m2"}]
            set end [expr {$k % 2 ? "bottom" : "top"}]
            set sign [expr {$end eq "top" ? 1 : -1}]
            set left [dict get [lindex $pads $x1] $end]
            set right [dict get [lindex $pads $x2] $end]
            if {$layer eq "m1"} {
                foreach pad [list $left $right] {
                    lassign $pad px1 - px2 -
                    lay::rect m1 $px1 [expr {$sign * $pad_outer}] $px2 [expr {$sign * $track_out}]
                }
                lay::rect m1 [lindex $left 0] [expr {$sign * $track_in}] [lindex $right 2] [expr {$sign * $track_out}]
            } else {
                set y [expr {([lindex $left 1] + [lindex $left 3]) / 2.0}]
                set xa [dict get [lindex $pads $x1] x]
                set xb [dict get [lindex $pads $x2] x]
                lay::via_at m1 m2 $xa $y
                lay::via_at m1 m2 $xb $y
                lay::hwire m2 $y $strap_w [expr {$xa - $via_half}] [expr {$xb + $via_half}]
            }
        }
    }

    # ring
    set inner_x [expr {max(-$head_x1, $head_x2) + $ring_space}]
    set inner_y [expr {max(-$head_y1, $head_y2) + $ring_space}]
    if {$track_out + $clearance > $inner_y + 1e-6} {
        error "the metal1 joints reach within $clearance um of the ring"
    }
    set ring_x [expr {$inner_x + $ring_w}]
    set ring_y [expr {$inner_y + $ring_w}]
    lay::tap_ring -$ring_x -$ring_y $ring_x $ring_y $ring_w mvpsd mvpsc

    # dummies, both ends on the ring
    foreach index [list 0 [expr {$count - 1}]] {
        foreach end {bottom top} sign {-1 1} {
            lassign [dict get [lindex $pads $index] $end] px1 - px2 -
            lay::rect m1 $px1 [expr {$sign * $pad_outer}] $px2 [expr {$sign * ($inner_y + $ring_w / 2.0)}]
        }
    }

    # caps
    set cap [lay::device sky130_fd_pr__cap_mim_m3_1 w $sense_cap(w) l $sense_cap(l)]
    set cap_shapes [lay::shapes $cap]
    lassign [lay::bounds [dict get $cap_shapes metal3]] plate_x1 plate_y1 plate_x2 plate_y2
    lassign [lay::bounds [dict get $cap_shapes mimcapcontact]] top_x1 top_y1 top_x2 top_y2
    if {-$plate_x1 != $plate_x2 || -$plate_y1 != $plate_y2} {
        error "the bottom plate of $cap is not centred on its origin"
    }
    # The generator's bottom-plate strip is on the right; the left capacitor is
    # mirrored so that both strips face out and VCMS can cross between them.
    set cap_x [expr {$plate_x2 + $plate_gap / 2.0}]
    set ring_bottom [expr {-$ring_y}]
    set outp_y [expr {$ring_bottom - $channel}]
    set bar_y [expr {$outp_y - $bar_gap}]
    set plate_top [expr {$bar_y - $cap_gap}]
    set cap_y [expr {$plate_top - $plate_y2}]
    lay::place $cap csp -$cap_x $cap_y h
    lay::place $cap csn $cap_x $cap_y

    # cell outline
    set cell_x [expr {max($ring_x + $outline_margin, $cap_x + $plate_x2)}]
    set cell_top [expr {$ring_y + $outline_margin}]
    set cell_bottom [expr {$cap_y + $plate_y1}]

    # outputs
    # OUTP leaves column 1 and OUTN the last B column, mirror images of each other
    foreach column [list 1 $last] side {-1 1} name {OUTP OUTN} index {1 2} {
        set pad [dict get [lindex $pads $column] bottom]
        set x [dict get [lindex $pads $column] x]
        set y [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0}]
        lay::via_at m1 m2 $x $y
        lay::vwire m2 $x $strap_w $outp_y $y
        lay::via_at m2 m3 $x $outp_y
        set edge [expr {$side * $cell_x}]
        set plate_in [expr {$side * ($cap_x - $plate_x2)}]
        set plate_out [expr {$side * ($cap_x + $plate_x2)}]
        set land [expr {max(min($plate_in, $plate_out) + $pin_w, min($x, max($plate_in, $plate_out) - $pin_w))}]
        set reach [expr {$side < 0 ? max($x, $land) : min($x, $land)}]
        lay::hwire m3 $outp_y $pin_w $edge $reach
        lay::vwire m3 $land $pin_w [expr {$plate_top - $pin_w}] $outp_y
        if {$side < 0} {
            lay::pin $name m3 $edge [expr {$outp_y - $pin_w / 2.0}] [expr {$edge + $pin_w}] [expr {$outp_y + $pin_w / 2.0}] $index
        } else {
            lay::pin $name m3 [expr {$edge - $pin_w}] [expr {$outp_y - $pin_w / 2.0}] $edge [expr {$outp_y + $pin_w / 2.0}] $index
        }
    }

    # VCMS
    # Both lines end at the bottom next to the other line's start; a metal2 bar
    # joins them, and a stack on the axis takes it up to the top plates.
    set ends [list [lindex $chain_b end] [lindex $chain_a end]]
    foreach column $ends {
        set pad [dict get [lindex $pads $column] bottom]
        set x [dict get [lindex $pads $column] x]
        set y [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0}]
        lay::via_at m1 m2 $x $y
        lay::vwire m2 $x $strap_w $bar_y $y
    }
    set bar_x [dict get [lindex $pads [lindex $ends 1]] x]
    lay::hwire m2 $bar_y $bar_w [expr {-$bar_x - $via_half}] [expr {$bar_x + $via_half}]
    lay::via m2 m4 [expr {-$axis_w / 2.0}] [expr {$bar_y - $bar_w / 2.0}] [expr {$axis_w / 2.0}] [expr {$bar_y + $bar_w / 2.0}]
    lay::vwire m4 0 $axis_w $cap_y $bar_y
    set top_in [expr {$cap_x + $top_x1 + $axis_w}]
    lay::hwire m4 $cap_y $bridge_h -$top_in $top_in
    lay::vwire m2 0 $pin_w $cell_bottom $bar_y
    lay::pin VCMS m2 [expr {-$pin_w / 2.0}] $cell_bottom [expr {$pin_w / 2.0}] [expr {$cell_bottom + $pin_w}] 3

    # VSS
    lay::vwire m1 0 $pin_w [expr {$ring_y - $ring_w}] $cell_top
    lay::pin VSS m1 [expr {-$pin_w / 2.0}] [expr {$cell_top - $pin_w}] [expr {$pin_w / 2.0}] $cell_top 4

    lay::write_out $top
}

if {[catch {draw_sense $root} message]} {
    puts stderr "fc_ota_sense: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
