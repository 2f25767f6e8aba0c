# fc_ota_dac: trim DAC of fc_ota, unit halves in a common-centroid array with their switches

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here procs.tcl]

# Unit map for the binary weights {1 2 4 8 16 32} and 63 bias units, column -4 on
# the left and row 10 at the top.
# Nb and Pb are units of HNb and HPb, B units of the bias diode MBP, D dummies.
#
#      D  D  D  D  D  D  D  D  D  D  D
#      D P5 P2 P5 N4  B P4  B  B  B  D
#      D  B  B N0 N3 P2 P3 N5 N2 N5  D
#      D N4 N5 N1  B P5 N5 P1 P5 P4  D
#      D P5 P4 P5  B P4 N2  B  B  B  D
#      D  B  B  B  B  B N5 N5 N4 N5  D
#      D N3 N5 P5  B N5 N4  B P5 P3  D
#      D P5 P3  B N5  B P5 N5  B  B  D
#      D  B  B N5 N3 P5 P3 P5 N3 N5  D
#      D N4 N5 P4 P5 N5  B  B P5 P4  D
#      D P5 P4  B P4  B  B N4  B  B  D
#      D N5 N4 P5 N4  B N4 P5 N4 N5  D
#      D  B  B N4  B  B P4  B P4 P5  D
#      D P4 P5  B  B N5 P5 P4 N5 N4  D
#      D N5 N3 P5 P3 P5 N3 N5  B  B  D
#      D  B  B N5 P5  B N5  B P3 P5  D
#      D P3 P5  B N4 N5  B P5 N5 N3  D
#      D N5 N4 N5 N5  B  B  B  B  B  D
#      D  B  B  B N2 P4  B P5 P4 P5  D
#      D P4 P5 P1 N5 P5  B N1 N5 N4  D
#      D N5 N2 N5 P3 P2 N3 P0  B  B  D
#      D  B  B  B P4  B N4 P5 P2 P5  D
#      D  D  D  D  D  D  D  D  D  D  D
#
# Each bit has dac(units) unit halves a side. Every unit has a partner mirrored
# through the centre on the same net, except that a bit with an odd count has
# one unit of HNb facing one of HPb (bit 0 here), and the centre unit is B. The
# pairs are sorted by distance from the centre and dealt out so that each net's
# pairs are spread evenly over that order, which also evens out the nets' mean
# distance.
# The switches of bit b lie at rows b+1 (to the folding nodes) and -(b+1) (to
# COMMON) on both sides, so they are centred as well.

# Net of each array position "column,row" from the centre, in units of the pitch
proc unit_map {columns rows units bias_units pitch_x pitch_y} {
    if {$bias_units % 2 == 0} {
        error "the centre unit is a bias unit, so the bias diode needs an odd unit count, not $bias_units"
    }
    set half_x [expr {$columns / 2}]
    set half_y [expr {$rows / 2}]

    set positions {}
    for {set row 0} {$row <= $half_y} {incr row} {
        for {set column -$half_x} {$column <= $half_x} {incr column} {
            if {$row > 0 || $column > 0} {
                lappend positions [list [expr {hypot($column * $pitch_x, $row * $pitch_y)}] $row $column]
            }
        }
    }
    # lsort is stable, so ties in distance keep row and then column order
    set positions [lsort -real -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $positions]]]

    # {net, net of its mirrored unit, number of such pairs}, most significant bit first
    set counts [list [list VBD VBD [expr {($bias_units - 1) / 2}]]]
    for {set bit [expr {[llength $units] - 1}]} {$bit >= 0} {incr bit -1} {
        set count [lindex $units $bit]
        if {![string is integer -strict $count] || $count < 1} {
            error "bit $bit has $count unit halves a side, not a positive whole number"
        }
        if {$count >= 2} {
            lappend counts [list HN$bit HN$bit [expr {$count / 2}]] [list HP$bit HP$bit [expr {$count / 2}]]
        }
        if {$count % 2} {
            lappend counts [list HN$bit HP$bit 1]
        }
    }
    set used 0
    foreach entry $counts {
        incr used [lindex $entry 2]
    }
    set spare [expr {[llength $positions] - $used}]
    if {$spare < 0} {
        error "$columns x $rows positions hold no [expr {2 * $used + 1}] units"
    }
    if {$spare > 0} {
        lappend counts [list VDD VDD $spare]
    }

    set deal {}
    set order 0
    foreach entry $counts {
        lassign $entry net mirror count
        for {set index 0} {$index < $count} {incr index} {
            lappend deal [list [expr {($index + 0.5) / $count}] $order $net $mirror]
        }
        incr order
    }
    set deal [lsort -real -index 0 [lsort -integer -index 1 $deal]]

    set map [dict create 0,0 VBD]
    foreach dealt $deal position $positions {
        lassign $dealt - - net mirror
        lassign $position - row column
        dict set map $column,$row $net
        dict set map [expr {-$column}],[expr {-$row}] $mirror
    }
    return $map
}

# A device from the kit's generator with what the wiring needs, in um about its
# channel centre when upright (gate contact below)
proc device_kind {model w l} {
    set cell [lay::device $model w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
    set outline [lay::mos_outline $cell]
    lassign [dict get $outline diffusion] x1 y1 x2 y2
    set centre [expr {($y1 + $y2) / 2.0}]
    lassign [dict get $outline contacts] contact_y1 contact_y2
    set gate [lindex [dict get $outline gates] 0]
    set poly_y1 [lindex [dict get $outline poly] 1]
    lassign $lay::gate_cover cover_x cover_y
    # a contact column's metal1 is the gate contact's turned upright, over licon 0.17 wide
    set contact 0.17
    return [dict create cell $cell centre $centre \
        column [lindex [dict get $outline columns] end] \
        column_half [expr {$contact / 2.0 + $cover_y}] \
        column_top [expr {$contact_y2 - $centre + $cover_x}] \
        diff_x [expr {($x2 - $x1) / 2.0}] \
        diff_y [expr {($y2 - $y1) / 2.0}] \
        gate_y [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0 - $centre}] \
        gate_x [expr {[lindex $gate 2] + $cover_x}] \
        poly_low [expr {$poly_y1 - $centre}]]
}

# Places a device by its channel centre, upright (0) or flipped (v)
proc place_device {kind name x y {orientation 0}} {
    set offset [dict get $kind centre]
    set origin_y [expr {$orientation eq "v" ? $y + $offset : $y - $offset}]
    lay::place [dict get $kind cell] $name $x $origin_y $orientation
}

# A plain label naming the net under it
proc net_label {name layer x y} {
    lay::select_box $x $y $x $y
    label $name c $layer
}

# Centroid of each group of {group x y} devices against the centre of the
# array's units, dummies included, as the layout rule takes it
proc check_centroids {array others tolerance} {
    set centre_x 0.0
    set centre_y 0.0
    foreach unit $array {
        lassign $unit - x y
        set centre_x [expr {$centre_x + $x / [llength $array]}]
        set centre_y [expr {$centre_y + $y / [llength $array]}]
    }
    set groups [dict create]
    foreach device [concat $array $others] {
        lassign $device group x y
        dict lappend groups $group [list $x $y]
    }
    dict for {group points} $groups {
        set x 0.0
        set y 0.0
        foreach point $points {
            set x [expr {$x + [lindex $point 0] / [llength $points]}]
            set y [expr {$y + [lindex $point 1] / [llength $points]}]
        }
        set dx [expr {$x - $centre_x}]
        set dy [expr {$y - $centre_y}]
        puts [format "centroid %-16s %3d devices, off the centre by (%.4f, %.4f) um" $group [llength $points] $dx $dy]
        if {abs($dx) > $tolerance || abs($dy) > $tolerance} {
            error [format "the centroid of %s is off the array's centre by (%.4f, %.4f) um" $group $dx $dy]
        }
    }
}

proc draw_dac {root} {
    source [lay::design_file $root]
    set bits $dac(bits)
    set sign $bits

    set top fc_ota_dac
    load $top -silent

    # devices
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    set unit [device_kind $pfet $dac(unit_w) $dac(unit_l)]
    set switch [device_kind $pfet $dac(switch_w) $dac(switch_l)]
    set pull_down [device_kind $nfet $dac(switch_w) $dac(switch_l)]
    set feed [device_kind $nfet $dac(bias_w) $dac(bias_l)]
    foreach key {column column_half column_top diff_x diff_y gate_y gate_x} {
        set unit_$key [dict get $unit $key]
    }

    # sizes
    set track 0.33
    set track_pitch 0.64
    set bus 0.37
    set bus_pitch 0.52
    set pad 0.16
    set space 0.14
    set clearance 0.3
    set strap 0.24
    set columns 9
    set band 0.26
    set inverter_pitch 2.4
    set feed_gap 1.2
    # spacings are the kit's least for 5 V: diff/tap.3, diff/tap.15b, diff/tap.20 and diff/tap.19
    set ntap_space 0.27
    set ptap_space 0.37
    set ring_w 0.29
    set ring_gap 0.76
    set well_over 0.33
    # Magic's GDS grows the thick-oxide marker over a lone strip of tap to
    # 0.84 um (the p+ ring's bottom run), and that sets the outline, so the
    # pins at the bottom reach out to it
    set outline_margin [expr {(0.84 - $ring_w) / 2.0}]
    set pin_w 0.5
    # licon, and li over it on two sides (li.5)
    set contact 0.17
    set tap_li [expr {$contact / 2.0 + 0.08}]

    # pitches
    # Every row is upright, so the array only repeats and every unit sees the
    # same surroundings. A row's VDD strap runs between its contacts and the
    # next row's gate bar, and an n+ tap strip between every two columns keeps
    # each unit within the latch-up rule's 15 um of a tap (LU.3).
    set pitch_x [expr {2 * $unit_diff_x + 2 * $ntap_space + $ring_w}]
    set bar_low [expr {$unit_gate_y - $pad}]
    set bar_high [expr {$unit_gate_y + $pad}]
    set strap_low [expr {$unit_column_top + $space}]
    set strap_high [expr {$strap_low + $strap}]
    set pitch_y [expr {$strap_high + $space - $bar_low}]
    set column_w [expr {2 * $unit_column_half}]

    # unit map
    if {[llength $dac(units)] != $bits} {
        error "dac(units) has [llength $dac(units)] entries for $bits bits"
    }
    set total [expr {$dac(bias_units) + 2 * [tcl::mathop::+ {*}$dac(units)]}]
    set rows [expr {($total + $columns - 1) / $columns}]
    if {$rows % 2 == 0} {
        incr rows
    }
    set map [unit_map $columns $rows $dac(units) $dac(bias_units) $pitch_x $pitch_y]
    set half_x [expr {$columns / 2}]
    set half_y [expr {$rows / 2}]
    set ring_x [expr {$half_x + 1}]
    set ring_y [expr {$half_y + 1}]
    for {set row $half_y} {$row >= -$half_y} {incr row -1} {
        set line ""
        for {set column -$half_x} {$column <= $half_x} {incr column} {
            append line [format " %2s" [string map {VBD B HN N HP P VDD D} [dict get $map $column,$row]]]
        }
        puts "map$line"
    }

    # one track over each column for every net
    set nets [list VBD]
    foreach half {HN HP} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend nets $half$bit
        }
    }
    set slot [dict create]
    foreach net $nets {
        dict set slot $net [expr {(([dict size $slot] - ([llength $nets] - 1) / 2.0)) * $track_pitch}]
    }
    if {([llength $nets] - 1) * $track_pitch + $track + $clearance > $pitch_x} {
        error "[llength $nets] tracks don't fit over a column [format %.2f $pitch_x] um wide"
    }

    # array
    set array {}
    set lowest [dict create]
    set extent_x [expr {$ring_x * $pitch_x + $unit_column + $unit_column_half}]
    for {set row -$ring_y} {$row <= $ring_y} {incr row} {
        set y [expr {$row * $pitch_y}]
        for {set column -$ring_x} {$column <= $ring_x} {incr column} {
            set x [expr {$column * $pitch_x}]
            if {abs($column) == $ring_x || abs($row) == $ring_y} {
                set net VDD
            } else {
                set net [dict get $map $column,$row]
            }
            place_device $unit unit_[expr {$column + $ring_x}]_[expr {$row + $ring_y}] $x $y
            lappend array [list [string map {VBD bias VDD dummies HN bit HP bit} $net] $x $y]

            set source [expr {$x - $unit_column}]
            set drain [expr {$x + $unit_column}]
            if {$net eq "VDD"} {
                # dummy: gate, source and drain on the strap
                lay::rect m1 [expr {$source - $unit_column_half}] [expr {$y + $bar_low}] \
                    [expr {$drain + $unit_column_half}] [expr {$y + $bar_high}]
                foreach terminal [list $source $drain] {
                    lay::vwire m1 $terminal $column_w [expr {$y + $bar_low}] [expr {$y + $strap_high}]
                }
                continue
            }
            lay::vwire m1 $source $column_w [expr {$y + $unit_column_top - $space}] [expr {$y + $strap_high}]
            set track_x [expr {$x + [dict get $slot $net]}]
            lay::via_at m1 m2 $drain $y
            lay::hwire m2 $y $bus [expr {$track_x - $bus / 2.0}] [expr {$drain + $pad}]
            lay::via_at m2 m3 $track_x $y
            if {![dict exists $lowest $column,$net] || $y < [dict get $lowest $column,$net]} {
                dict set lowest $column,$net $y
            }
        }

        # VDD strap, and the units' gate bar on VBD
        lay::rect m1 -$extent_x [expr {$y + $strap_low}] $extent_x [expr {$y + $strap_high}]
        if {abs($row) < $ring_y} {
            set bar_x [expr {$half_x * $pitch_x + $unit_gate_x}]
            lay::rect m1 -$bar_x [expr {$y + $bar_low}] $bar_x [expr {$y + $bar_high}]
            for {set column -$half_x} {$column <= $half_x} {incr column} {
                lay::via_at m1 m3 [expr {$column * $pitch_x + [dict get $slot VBD]}] [expr {$y + $unit_gate_y}]
            }
        }
    }

    # The dummy columns' contacts run the whole height, so that every strap meets VDD
    set array_low [expr {-$ring_y * $pitch_y + $bar_low}]
    set array_high [expr {$ring_y * $pitch_y + $strap_high}]
    foreach side {-1 1} {
        foreach terminal [list -$unit_column $unit_column] {
            lay::vwire m1 [expr {$side * $ring_x * $pitch_x + $terminal}] $column_w $array_low $array_high
        }
    }

    # tap strips, contacted under every strap
    set tap_low [expr {-$ring_y * $pitch_y - $unit_diff_y}]
    set strap_y [expr {($strap_low + $strap_high) / 2.0}]
    # the tap runs past the top contact as far as licon.7 asks
    set tap_high [expr {$ring_y * $pitch_y + $strap_y + $contact / 2.0 + 0.12}]
    for {set gap -$ring_x} {$gap < $ring_x} {incr gap} {
        set x [expr {($gap + 0.5) * $pitch_x}]
        lay::vwire mvnsd $x $ring_w $tap_low $tap_high
        for {set row -$ring_y} {$row <= $ring_y} {incr row} {
            set y [expr {$row * $pitch_y + $strap_y}]
            lay::rect li [expr {$x - $ring_w / 2.0}] [expr {$y - $tap_li}] [expr {$x + $ring_w / 2.0}] [expr {$y + $tap_li}]
            foreach layer {mvnsc mcon} {
                lay::rect $layer [expr {$x - $contact / 2.0}] [expr {$y - $contact / 2.0}] \
                    [expr {$x + $contact / 2.0}] [expr {$y + $contact / 2.0}]
            }
        }
    }
    set edge_x [expr {$ring_x * $pitch_x + $unit_diff_x}]

    # channel rows
    # Above the array each half's net has a metal2 row out to its side. Below
    # it run VBD, COMMON and the code lines with their complements; the sign
    # line and its complement share a row, one to each side.
    set top_rows {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend top_rows HN$bit HP$bit
    }
    set top_row [dict create]
    foreach net $top_rows {
        dict set top_row $net [expr {$array_high + $clearance + $bus / 2.0 + [dict size $top_row] * $bus_pitch}]
    }
    set bottom_rows [list VBD COMMON]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend bottom_rows TRIM$bit TRIM${bit}B
    }
    lappend bottom_rows TRIM$sign
    set bottom_row [dict create]
    foreach net $bottom_rows {
        dict set bottom_row $net [expr {$array_low - $clearance - $bus / 2.0 - [dict size $bottom_row] * $bus_pitch}]
    }
    dict set bottom_row TRIM${sign}B [dict get $bottom_row TRIM$sign]
    set channel_high [expr {[dict get $top_row [lindex $top_rows end]] + $bus / 2.0}]
    set channel_low [expr {[dict get $bottom_row TRIM$sign] - $bus / 2.0}]

    # column tracks; VBD's runs over every column, for the gate bars
    set reach [dict create]
    for {set column -$half_x} {$column <= $half_x} {incr column} {
        foreach net $nets {
            if {$net ne "VBD" && ![dict exists $lowest $column,$net]} {
                continue
            }
            set x [expr {$column * $pitch_x + [dict get $slot $net]}]
            if {$net eq "VBD"} {
                set y [dict get $bottom_row VBD]
                lay::vwire m3 $x $track [expr {$y - $track / 2.0}] [expr {$half_y * $pitch_y + $track / 2.0}]
            } else {
                set y [dict get $top_row $net]
                lay::vwire m3 $x $track [expr {[dict get $lowest $column,$net] - $track / 2.0}] [expr {$y + $track / 2.0}]
            }
            lay::via_at m2 m3 $x $y
            dict lappend reach $net $x
        }
    }

    # switch columns
    # Mirror images, HN and FOLDN on the right and HP and FOLDP on the left.
    # Bit b's switch to the folding node sits b+1 rows above the centre and its
    # switch to COMMON as far below, with the sign switch on the centre row.
    set switch_column [dict get $switch column]
    set switch_gate_y [dict get $switch gate_y]
    set switch_gate_x [dict get $switch gate_x]
    set side_x [expr {$edge_x + 0.5}]
    set switch_x [expr {$side_x + $bits * $track_pitch + [dict get $switch diff_x]}]
    set inner [expr {$switch_x - $switch_column}]
    set outer [expr {$switch_x + $switch_column}]
    set fold_x [expr {$outer + $track_pitch}]
    set common_x [expr {$fold_x + $track_pitch}]
    set gate_lines [list TRIM$sign]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend gate_lines TRIM$bit TRIM${bit}B
    }
    set gate_track [dict create]
    foreach net $gate_lines {
        dict set gate_track $net [expr {$common_x + ([dict size $gate_track] + 1) * $track_pitch}]
    }
    dict set gate_track TRIM${sign}B [dict get $gate_track TRIM$sign]
    set ring_inner_x [expr {[dict get $gate_track [lindex $gate_lines end]] + $pad + $clearance}]
    set switches {}

    foreach side {1 -1} half {HN HP} letter {n p} sign_gate [list TRIM${sign}B TRIM$sign] {
        # sign switch: the folding node from the lower part of the outer
        # contact, COMMON from the upper part of the inner one
        place_device $switch g$letter [expr {$side * $switch_x}] 0
        lay::via_at m1 m2 [expr {$side * $outer}] -$band
        lay::hwire m2 -$band $bus [expr {$side * $outer}] [expr {$side * $fold_x}]
        lay::via_at m2 m3 [expr {$side * $fold_x}] -$band
        lay::via_at m1 m2 [expr {$side * $inner}] $band
        lay::hwire m2 $band $bus [expr {$side * $inner}] [expr {$side * $common_x}]
        lay::via_at m2 m3 [expr {$side * $common_x}] $band
        set gates [list [list 0 $sign_gate]]

        for {set bit 0} {$bit < $bits} {incr bit} {
            set net $half$bit
            set track_x [expr {$side * ($side_x + $bit * $track_pitch)}]
            set y_fold [expr {($bit + 1) * $pitch_y}]
            set y_common [expr {-$y_fold}]
            place_device $switch s$letter$bit [expr {$side * $switch_x}] $y_fold
            place_device $switch c$letter$bit [expr {$side * $switch_x}] $y_common
            lappend switches [list "bit$bit switches" [expr {$side * $switch_x}] $y_fold] \
                [list "bit$bit switches" [expr {$side * $switch_x}] $y_common]
            foreach y [list $y_fold $y_common] target [list $fold_x $common_x] {
                lay::via_at m1 m2 [expr {$side * $inner}] $y
                lay::hwire m2 $y $bus $track_x [expr {$side * $inner}]
                lay::via_at m2 m3 $track_x $y
                lay::via_at m1 m2 [expr {$side * $outer}] $y
                lay::hwire m2 $y $bus [expr {$side * $outer}] [expr {$side * $target}]
                lay::via_at m2 m3 [expr {$side * $target}] $y
            }
            lappend gates [list $y_fold TRIM$bit] [list $y_common TRIM${bit}B]

            # the half's row above the array, and its track down to the switch to COMMON
            set y_row [dict get $top_row $net]
            lay::vwire m3 $track_x $track [expr {$y_common - $track / 2.0}] [expr {$y_row + $track / 2.0}]
            lay::via_at m2 m3 $track_x $y_row
            set xs [concat [dict get $reach $net] $track_x]
            lay::hwire m2 $y_row $bus [expr {[tcl::mathfunc::min {*}$xs] - $bus / 2.0}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $bus / 2.0}]
            net_label $net m2 [expr {$track_x - $side * $track_pitch}] $y_row
        }

        # gate lines down to their rows
        foreach entry $gates {
            lassign $entry y net
            set track_x [expr {$side * [dict get $gate_track $net]}]
            set gate_at [expr {$y + $switch_gate_y}]
            lay::rect m1 [expr {$side * ($switch_x - $switch_gate_x)}] [expr {$gate_at - $pad}] \
                [expr {$track_x + $side * $pad}] [expr {$gate_at + $pad}]
            lay::via_at m1 m3 $track_x $gate_at
            set y_row [dict get $bottom_row $net]
            lay::vwire m3 $track_x $track [expr {$y_row - $track / 2.0}] [expr {$gate_at + $track / 2.0}]
            lay::via_at m2 m3 $track_x $y_row
        }

        # COMMON down to its row; the folding node goes up to its pin
        set y_row [dict get $bottom_row COMMON]
        lay::vwire m3 [expr {$side * $common_x}] $track [expr {$y_row - $track / 2.0}] [expr {$band + $track / 2.0}]
        lay::via_at m2 m3 [expr {$side * $common_x}] $y_row
    }
    lay::hwire m2 [dict get $bottom_row COMMON] $bus [expr {-$common_x - $bus / 2.0}] [expr {$common_x + $bus / 2.0}]
    net_label COMMON m2 0 [dict get $bottom_row COMMON]

    # centroids
    check_centroids $array $switches 0.01

    # inverters
    # The p-channel halves sit flipped below the channel rows, so their gates
    # face the rows; the n-channel halves sit upright under the n-well.
    set inverter_gate_y [dict get $switch gate_y]
    set inverter_column [dict get $switch column]
    set y_p [expr {$channel_low - $space - $bus + $inverter_gate_y}]
    set well_inner_low [expr {$y_p - [dict get $switch diff_y] - $ntap_space}]
    set well_ring_low [expr {$well_inner_low - $ring_w}]
    set p_ring_high [expr {$well_ring_low - $ring_gap}]
    set p_inner_high [expr {$p_ring_high - $ring_w}]
    set y_n [expr {$p_inner_high - $ptap_space - [dict get $pull_down diff_y]}]
    set pull_down_gate_y [dict get $pull_down gate_y]
    set nfet_low [expr {$y_n + $pull_down_gate_y - $bus / 2.0}]

    set inverters {}
    for {set bit 0} {$bit <= $bits} {incr bit} {
        set x [expr {($bit - $bits / 2.0) * $inverter_pitch}]
        set complement [expr {$x + $track_pitch + $inverter_column - $pad}]
        lappend inverters $x
        place_device $switch ip$bit $x $y_p v
        place_device $pull_down in$bit $x $y_n

        # sources to the rings
        lay::vwire m1 [expr {$x - $inverter_column}] $column_w $well_ring_low [expr {$y_p - [dict get $switch column_top] + $space}]
        lay::vwire m1 [expr {$x - $inverter_column}] $column_w [expr {$y_n + [dict get $pull_down column_top] - $space}] $p_ring_high

        # drains up to the complement's row
        foreach y [list $y_p $y_n] {
            lay::via_at m1 m2 [expr {$x + $inverter_column}] $y
            lay::hwire m2 $y $bus [expr {$x + $inverter_column}] $complement
            lay::via_at m2 m3 $complement $y
        }
        set y_row [dict get $bottom_row TRIM${bit}B]
        lay::vwire m3 $complement $track [expr {$y_n - $track / 2.0}] [expr {$y_row + $track / 2.0}]
        lay::via_at m2 m3 $complement $y_row

        # gates of the code line, which comes up from its pin to its row
        lay::via_at m1 m3 $x [expr {$y_p - $inverter_gate_y}]
        lay::via_at m1 m3 $x [expr {$y_n + $pull_down_gate_y}]
        set y_row [dict get $bottom_row TRIM$bit]
        lay::via_at m2 m3 $x $y_row

        # rows of the code line and its complement; the sign's run to one side each
        set y_row [dict get $bottom_row TRIM${bit}B]
        if {$bit == $sign} {
            lay::hwire m2 $y_row $bus [expr {-[dict get $gate_track TRIM$sign] - $bus / 2.0}] [expr {$x + $bus / 2.0}]
            lay::hwire m2 $y_row $bus [expr {$complement - $bus / 2.0}] [expr {[dict get $gate_track TRIM${sign}B] + $bus / 2.0}]
        } else {
            foreach net [list TRIM$bit TRIM${bit}B] {
                set reach_x [expr {[dict get $gate_track $net] + $bus / 2.0}]
                lay::hwire m2 [dict get $bottom_row $net] $bus -$reach_x $reach_x
            }
        }
        net_label TRIM${bit}B m2 [expr {$complement + $track_pitch}] $y_row
    }

    # bias feed
    set feed_column [dict get $feed column]
    set feed_x [expr {[lindex $inverters 0] - [dict get $pull_down diff_x] - $feed_gap - [dict get $feed diff_x]}]
    set y_feed [expr {$y_n + [dict get $pull_down diff_y] - [dict get $feed diff_y]}]
    set feed_gate_at [expr {$y_feed + [dict get $feed gate_y]}]
    place_device $feed mbn $feed_x $y_feed
    lay::vwire m1 [expr {$feed_x - $feed_column}] $column_w [expr {$y_feed + [dict get $feed column_top] - $space}] $p_ring_high
    set drain [expr {$feed_x + $feed_column}]
    lay::via_at m1 m3 $drain $y_feed
    set y_row [dict get $bottom_row VBD]
    lay::vwire m3 $drain $track [expr {$y_feed - $track / 2.0}] [expr {$y_row + $track / 2.0}]
    lay::via_at m2 m3 $drain $y_row
    set xs [concat [dict get $reach VBD] $drain]
    lay::hwire m2 $y_row $bus [expr {[tcl::mathfunc::min {*}$xs] - $bus / 2.0}] [expr {[tcl::mathfunc::max {*}$xs] + $bus / 2.0}]
    net_label VBD m2 0 $y_row
    lay::via_at m1 m3 $feed_x $feed_gate_at
    set nfet_low [expr {min($nfet_low, $feed_gate_at - $bus / 2.0, $y_feed + [dict get $feed poly_low])}]

    # rings and well
    set ring_outer_x [expr {$ring_inner_x + $ring_w}]
    set well_ring_high [expr {$channel_high + $clearance + $ring_w}]
    lay::rect nwell {*}[lay::grown [list -$ring_outer_x $well_ring_low $ring_outer_x $well_ring_high] $well_over]
    lay::tap_ring -$ring_outer_x $well_ring_low $ring_outer_x $well_ring_high $ring_w mvnsd mvnsc
    set p_ring_low [expr {$nfet_low - $clearance - $ring_w}]
    set p_ring_left [expr {$feed_x - [dict get $feed diff_x] - $ptap_space - $ring_w}]
    set p_ring_right [expr {[lindex $inverters end] + [dict get $pull_down diff_x] + $track_pitch + $ptap_space + $ring_w}]
    lay::tap_ring $p_ring_left $p_ring_low $p_ring_right $p_ring_high $ring_w mvpsd mvpsc

    # The top dummy row's strap and the bottom one's gate bar reach the n+ ring
    lay::rect m1 -$ring_inner_x [expr {$ring_y * $pitch_y + $strap_low}] $ring_inner_x $array_high
    lay::rect m1 -$ring_inner_x $array_low $ring_inner_x [expr {-$ring_y * $pitch_y + $bar_high}]

    # pins
    set cell_x [expr {$ring_outer_x + $well_over}]
    set cell_high [expr {$well_ring_high + $well_over}]
    set cell_low [expr {$p_ring_low - $outline_margin}]
    lay::rect m1 [expr {-$pin_w}] [expr {$well_ring_high - $ring_w}] $pin_w $cell_high
    lay::pin VDD m1 [expr {-$pin_w}] [expr {$cell_high - $pin_w}] $pin_w $cell_high 1
    set vss_x [expr {($p_ring_left + $p_ring_right) / 2.0}]
    lay::rect m1 [expr {$vss_x - $pin_w}] $cell_low [expr {$vss_x + $pin_w}] [expr {$p_ring_low + $ring_w}]
    lay::pin VSS m1 [expr {$vss_x - $pin_w}] $cell_low [expr {$vss_x + $pin_w}] [expr {$cell_low + $pin_w}] 2
    lay::vwire m3 $feed_x $track $cell_low [expr {$feed_gate_at + $track / 2.0}]
    lay::pin VBN m3 [expr {$feed_x - $track / 2.0}] $cell_low [expr {$feed_x + $track / 2.0}] [expr {$cell_low + $pin_w}] 3
    foreach side {1 -1} fold {FOLDN FOLDP} index {4 5} {
        set x [expr {$side * $fold_x}]
        lay::vwire m3 $x $track [expr {-$band - $track / 2.0}] $cell_high
        lay::pin $fold m3 [expr {$x - $track / 2.0}] [expr {$cell_high - $pin_w}] [expr {$x + $track / 2.0}] $cell_high $index
    }
    set index 6
    for {set bit $sign} {$bit >= 0} {incr bit -1} {
        set x [lindex $inverters $bit]
        lay::vwire m3 $x $track $cell_low [expr {[dict get $bottom_row TRIM$bit] + $track / 2.0}]
        lay::pin TRIM$bit m3 [expr {$x - $track / 2.0}] $cell_low [expr {$x + $track / 2.0}] [expr {$cell_low + $pin_w}] $index
        incr index
    }

    puts [format "cell %.3f x %.3f um, array with its dummy ring %.3f x %.3f um" \
        [expr {2 * $cell_x}] [expr {$cell_high - $cell_low}] [expr {2 * $edge_x}] \
        [expr {2 * $ring_y * $pitch_y + 2 * [dict get $unit diff_y]}]]
    lay::write_out $top
}

if {[catch {draw_dac $root} message]} {
    puts stderr "fc_ota_dac: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
