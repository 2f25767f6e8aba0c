# fc_ota_core: the OTA with its bias, common-mode sense, error amplifier and trim DAC

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here procs.tcl]

# The core's MOS groups of design.tcl as a dict of group,key
proc read_sizes {path} {
    source $path
    return [dict create {*}[array get size]]
}

# A unit cell from the kit's generator with its outline
proc mos_kind {model w l nf} {
    set cell [lay::device $model w [expr {double($w) / $nf}] l $l nf $nf m 1 guard 0 topc 0 botc 1]
    set outline [lay::mos_outline $cell]
    dict set outline cell $cell
    return $outline
}

# A row of single units from a pattern of net letters, centred on the axis.
# nets maps a letter to {gate drain}; the source is on the ring's net, and a
# unit's drain is its outer column, so the two halves are mirror images.
proc unit_devices {outline prefix pattern nets pitch supply} {
    set devices {}
    set count [llength $pattern]
    set index 0
    foreach letter $pattern {
        set x [expr {($index - ($count - 1) / 2.0) * $pitch}]
        if {$letter eq "D"} {
            set gate $supply
            set drain $supply
        } else {
            lassign [dict get $nets $letter] gate drain
        }
        set columns [expr {$x < 0 ? [list $drain $supply] : [list $supply $drain]}]
        lappend devices [list $outline ${prefix}_$index $x $gate $columns]
        incr index
    }
    return $devices
}

# Rows of units from patterns, each in its ring, stacked down from the y that
# yname holds, which is left below the last
proc stack_rows {patterns outline prefix nets pitch tap supply above below half yname} {
    upvar $yname y
    set rows {}
    foreach pattern $patterns {
        set row [lay::ring_row [unit_devices $outline $prefix[llength $rows] $pattern $nets $pitch $supply] \
            $y $tap $supply $above $below -$half $half]
        lappend rows $row
        set y [expr {[lindex [dict get $row ring] 1] + [lay::ring_width]}]
    }
    return $rows
}

# Mirror image of a right half: a letter's partner on the left
proc mirrored {right swap} {
    set left {}
    foreach letter [lreverse $right] {
        lappend left [string map $swap $letter]
    }
    return [concat $left $right]
}

# Right half of a matched row, count units from the axis out, as N or P. From
# the outside in, each place goes to the letter whose places lie nearer the
# axis so far, so that the two nets' centroids all but meet; lead takes ties.
# The left half is the mirror image with the letters exchanged.
proc matched_half {count lead} {
    set reach [dict create N 0.0 P 0.0]
    set letters {}
    for {set place $count} {$place >= 1} {incr place -1} {
        set n [dict get $reach N]
        set p [dict get $reach P]
        set letter [expr {$n == $p ? $lead : ($n < $p ? "N" : "P")}]
        dict set reach $letter [expr {[dict get $reach $letter] + $place - 0.5}]
        set letters [linsert $letters 0 $letter]
    }
    return $letters
}

# A matched row of count units a side between end dummies
proc matched_row {count lead} {
    return [concat D [mirrored [matched_half $count $lead] {N P P N}] D]
}

# Rows of a matched group of count units a side, none holding more than most
# a side, successive rows leading with opposite nets
proc matched_rows {group count most} {
    set rows {}
    foreach size [split_rows $group $count $most] {
        lappend rows [matched_row $size [expr {[llength $rows] % 2 ? "P" : "N"}]]
    }
    return $rows
}

# Units a side of each row that a matched group of count units a side is
# split into, none holding more than most a side
proc split_rows {group count most} {
    if {$most < 1} {
        error "not even one unit a side of $group fits in a row"
    }
    set rows [expr {($count + $most - 1) / $most}]
    set sizes {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend sizes [expr {$count / $rows + ($row < $count % $rows)}]
    }
    return $sizes
}

# Rows of several groups, each group split evenly about the axis and over
# the rows: groups lists {letter group count} from the axis out, each count
# even, and each row ends in dummies. The rows are as few as hold at most
# most units each, or as many as the counts can be split into evenly.
proc shared_rows {groups most} {
    set units 0
    set least Inf
    foreach entry $groups {
        lassign $entry letter group count
        incr units $count
        set least [expr {min($least, $count)}]
    }
    set rows 1
    for {set tried 1} {2 * $tried <= $least} {incr tried} {
        if {0 in [lmap entry $groups {expr {[lindex $entry 2] % (2 * $tried) == 0}}]} {
            continue
        }
        set rows $tried
        if {$units / $rows + 2 <= $most} {
            break
        }
    }
    set right {}
    foreach entry $groups {
        lassign $entry letter group count
        lappend right {*}[lrepeat [expr {$count / (2 * $rows)}] $letter]
    }
    return [lrepeat $rows [mirrored [concat $right D] {}]]
}

# Half the width of a row of count units in its ring
proc row_half {outline count pitch tap} {
    set edge [expr {[lindex [dict get $outline diffusion] 2] + [lay::ring_space $tap] + [lay::ring_width]}]
    return [expr {($count - 1) / 2.0 * $pitch + $edge}]
}

# Most units, dummies included, that a row holds within half a width
proc row_count {outline half pitch tap} {
    set edge [expr {[lindex [dict get $outline diffusion] 2] + [lay::ring_space $tap] + [lay::ring_width]}]
    return [expr {int(floor(2.0 * ($half - $edge) / $pitch + 1e-9)) + 1}]
}

# Columns of a multi-finger device: outer columns on source, alternating with drain
proc finger_columns {outline source drain} {
    set columns {}
    set index 0
    foreach x [dict get $outline columns] {
        lappend columns [expr {$index % 2 ? $drain : $source}]
        incr index
    }
    return $columns
}

# Metal1 ring at (x, y) to a metal3 trunk at trunk_x, along a metal2 stub
proc ring_to_trunk {x y trunk_x} {
    lay::via_at m1 m2 $x $y
    lay::hwire m2 $y $lay::track_w $x $trunk_x
    lay::via_at m2 m3 $trunk_x $y
}

proc track {row net} {
    return [dict get $row tracks $net]
}

proc gate {row net} {
    return [dict get $row gates $net]
}

proc draw_core {root} {
    set size [read_sizes [lay::design_file $root]]
    foreach group {tail source sink sink_cmfb bias_ref bias_mirror_n bias_diode_p bias_mirror_p cmfb_tail cmfb_load} {
        if {[dict get $size $group,nf] != 1} {
            error "$group is drawn as a row of single-finger units, not of [dict get $size $group,nf] fingers"
        }
    }
    foreach group {cascode_p cascode_n cmfb_pair bias_casn bias_casp} {
        if {[dict get $size $group,m] != 1} {
            error "$group is drawn as one device, not as [dict get $size $group,m] in parallel"
        }
    }
    foreach group {bias_diode_p bias_mirror_p cmfb_tail bias_ref bias_mirror_n} {
        set count [dict get $size $group,m]
        if {$count % 2} {
            error "$group has $count units, and its row is a mirror image about the axis, which needs an even count"
        }
    }

    foreach cell {fc_ota_pair fc_ota_sense fc_ota_dac} {
        lay::copy_subcell $cell
    }
    set pins [dict create]
    foreach cell {fc_ota_pair fc_ota_sense fc_ota_dac} {
        dict set pins $cell [lay::cell_pins $cell.mag]
    }

    set top fc_ota_core
    load $top -silent

    # subcell boxes about their origins
    set boxes [dict create]
    foreach cell {fc_ota_pair fc_ota_sense fc_ota_dac} {
        dict set boxes $cell [lay::cell_box $cell]
    }
    set pair_box [dict get $boxes fc_ota_pair]
    set sense_box [dict get $boxes fc_ota_sense]
    set dac_box [dict get $boxes fc_ota_dac]

    # devices
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    proc group_kind {model size group} {
        return [mos_kind $model [dict get $size $group,w] [dict get $size $group,l] [dict get $size $group,nf]]
    }
    set p_unit [group_kind $pfet $size source]
    set n_sink [group_kind $nfet $size sink]
    set n_unit [group_kind $nfet $size sink_cmfb]
    set p_cascode [group_kind $pfet $size cascode_p]
    set n_cascode [group_kind $nfet $size cascode_n]
    set p_casp [group_kind $pfet $size bias_casp]
    set n_casn [group_kind $nfet $size bias_casn]
    set p_error [group_kind $pfet $size cmfb_pair]
    foreach {group kind} {tail p_unit bias_diode_p p_unit bias_mirror_p p_unit cmfb_tail p_unit
            bias_ref n_unit bias_mirror_n n_unit cmfb_load n_unit} {
        foreach key {w l} {
            if {[dict get $size $group,$key] != [dict get $size [expr {$kind eq "p_unit" ? "source" : "sink_cmfb"}],$key]} {
                error "$group is drawn with the units of its row, so its $key must match theirs"
            }
        }
    }
    proc units {size group} {
        return [dict get $size $group,m]
    }

    # sizes
    set gap_x 0.4
    set row_gap 2.5
    set ring_w [lay::ring_width]
    set trunk_pitch 2.0
    set p_pitch [expr {[lindex [dict get $p_unit diffusion] 2] * 2 + $gap_x}]
    set n_pitch [expr {[lindex [dict get $n_sink diffusion] 2] * 2 + $gap_x}]
    set cascode_x [expr {[lindex [dict get $p_casp diffusion] 2] + 1.0 + [lindex [dict get $p_cascode diffusion] 2]}]
    set casn_x [expr {[lindex [dict get $n_casn diffusion] 2] + 1.0 + [lindex [dict get $n_cascode diffusion] 2]}]

    # row patterns
    set tail_pattern [concat D [lrepeat [units $size tail] T] D]
    # Rows are split to fit in the width that the DAC and the cascodes set
    set widest [expr {max(([lindex $dac_box 2] - [lindex $dac_box 0]) / 2.0,
        $cascode_x + [lindex [dict get $p_cascode diffusion] 2] + 0.59,
        $casn_x + [lindex [dict get $n_cascode diffusion] 2] + 0.69)}]
    set bias_rows [shared_rows [list [list B bias_diode_p [units $size bias_diode_p]] \
        [list F bias_mirror_p [units $size bias_mirror_p]] [list C cmfb_tail [units $size cmfb_tail]]] \
        [row_count $p_unit $widest $p_pitch n]]
    set mirror_rows [shared_rows [list [list R bias_ref [units $size bias_ref]] \
        [list M bias_mirror_n [units $size bias_mirror_n]] [list C bias_mirror_n [units $size bias_mirror_n]]] \
        [row_count $n_unit $widest $n_pitch p]]
    set tail_rows {}
    foreach count [split_rows tail [units $size tail] [expr {[row_count $p_unit $widest $p_pitch n] - 2}]] {
        lappend tail_rows [concat D [lrepeat $count T] D]
    }
    set source_rows [matched_rows source [units $size source] [expr {([row_count $p_unit $widest $p_pitch n] - 2) / 2}]]
    set sink_rows [matched_rows sink [units $size sink] [expr {([row_count $n_sink $widest $n_pitch p] - 2) / 2}]]
    set control_rows [matched_rows sink_cmfb [units $size sink_cmfb] [expr {([row_count $n_unit $widest $n_pitch p] - 2) / 2}]]
    set load_rows [matched_rows cmfb_load [units $size cmfb_load] [expr {([row_count $n_unit $widest $n_pitch p] - 2) / 2}]]

    # ring widths, rounded up to the half micron
    set p_half 0.0
    foreach pattern [concat $tail_rows $bias_rows $source_rows] {
        set p_half [expr {max($p_half, [row_half $p_unit [llength $pattern] $p_pitch n])}]
    }
    set p_half [expr {max($p_half, $cascode_x + [lindex [dict get $p_cascode diffusion] 2] + 0.59)}]
    set n_half 0.0
    foreach pattern $sink_rows {
        set n_half [expr {max($n_half, [row_half $n_sink [llength $pattern] $n_pitch p])}]
    }
    foreach pattern [concat $control_rows $mirror_rows $load_rows] {
        set n_half [expr {max($n_half, [row_half $n_unit [llength $pattern] $n_pitch p])}]
    }
    set n_half [expr {max($n_half, $casn_x + [lindex [dict get $n_cascode diffusion] 2] + 0.69)}]
    set p_half [expr {ceil($p_half * 2.0) / 2.0}]
    set n_half [expr {ceil($n_half * 2.0) / 2.0}]

    # trunks: on the right the N side's, beside the sense network, and on
    # the left the P side's, then the error amplifier's and the bias trunks
    set x_out [expr {[lindex $sense_box 2] + 3.14}]
    set x_fold [expr {$x_out + $trunk_pitch}]
    set x_source [expr {$x_fold + $trunk_pitch}]
    set x_casp [expr {$x_source + $trunk_pitch}]
    set x_casn [expr {$x_casp + 1.5}]
    set x_cmfb_in [expr {$x_casn + $trunk_pitch}]
    set x_vdd [expr {max($n_half, $x_cmfb_in + $trunk_pitch)}]

    # error amplifier left of the P side's trunks, in a well on CTAIL inside a p+ ring on VSS
    set error_pitch [expr {2 * [lindex [dict get $p_error diffusion] 2] + 1.0}]
    set error_right [expr {-$x_fold - 0.82}]
    set error_x [expr {$error_right - 0.76 - 2 * $ring_w - 0.3 - [lindex [dict get $p_error diffusion] 2] - $error_pitch}]
    set x_cmfb_out [expr {$error_x - [lindex [dict get $p_error diffusion] 2] - 0.3 - 2 * $ring_w - 0.76}]
    set x_dump [expr {$x_cmfb_out - $trunk_pitch}]
    set x_vcms [expr {$x_dump - $trunk_pitch}]
    set x_ctail [expr {$x_vcms - $trunk_pitch}]
    set x_vbp [expr {$x_ctail - $trunk_pitch}]
    set x_vss [expr {min(-$n_half - 1.5, $x_vbp - $trunk_pitch, [lindex $dac_box 0] - 1.7)}]
    set x_ibias [expr {$x_vss - $trunk_pitch}]
    set cell_left [expr {$x_ibias - 1.0}]

    # PMOS rows on VDD
    set y 0.0
    set tails [stack_rows $tail_rows $p_unit mt {T {VBP TAIL}} $p_pitch n VDD {TAIL 0} {VBP 0} $p_half y]
    set biases [stack_rows $bias_rows $p_unit mbp {B {VBP VBP} F {VBP VCASN} C {VBP CTAIL}} $p_pitch n VDD {VBP 0 VCASN 1 CTAIL 2} {VBP 0} $p_half y]
    set sources [stack_rows $source_rows $p_unit msrc {N {VBP SRCN} P {VBP SRCP}} $p_pitch n VDD {SRCN 0 SRCP 1} {VBP 0} $p_half y]
    set cascode_row [lay::ring_row [list \
            [list $p_cascode m10 -$cascode_x VCASP [finger_columns $p_cascode SRCP OUTP]] \
            [list $p_casp mb6 0 VCASP [finger_columns $p_casp VDD VCASP]] \
            [list $p_cascode m9 $cascode_x VCASP [finger_columns $p_cascode SRCN OUTN]]] \
        $y n VDD {OUTP 0 OUTN 0 SRCP 1 SRCN 1 VCASP 2} {VCASP 0} -$p_half $p_half]
    set p_bottom [lindex [dict get $cascode_row ring] 1]

    # input pair on the axis
    set pair_y [expr {$p_bottom - 0.33 - $row_gap - 1.5 - [lindex $pair_box 3]}]
    lay::place fc_ota_pair pair 0 $pair_y
    set pair_pins [dict get $pins fc_ota_pair]

    # folding nodes leave the pair at its bottom
    set pair_low [expr {$pair_y + [lindex $pair_box 1]}]
    set fold_y [expr {$pair_low - 1.0}]
    foreach net {FOLDN FOLDP} side {1 -1} {
        lassign [dict get $pair_pins $net] - x1 - x2 -
        set x [expr {($x1 + $x2) / 2.0}]
        lay::vwire m3 $x $lay::trunk_w [expr {$fold_y - 0.2}] $pair_low
        lay::via_at m2 m3 $x $fold_y
        lay::hwire m2 $fold_y $lay::track_w $x [expr {$side * $x_fold}]
    }

    # sense network on the axis below the pair
    set sense_top [expr {$fold_y - 2.0}]
    set sense_y [expr {$sense_top - [lindex $sense_box 3]}]
    lay::place fc_ota_sense sense 0 $sense_y
    set sense_pins [dict get $pins fc_ota_sense]
    set sense_low [expr {$sense_y + [lindex $sense_box 1]}]

    set error_row [lay::ring_row [list \
            [list $p_error mc1 $error_x VCMS [finger_columns $p_error CTAIL CDUMP]] \
            [list $p_error mc2 [expr {$error_x + $error_pitch}] VOCM [finger_columns $p_error CTAIL CMFB_OUT]]] \
        [expr {$sense_top - 0.76 - $ring_w}] n CTAIL {CDUMP 0 CMFB_OUT 1} {VCMS 0 VOCM 1}]
    lassign [dict get $error_row ring] ex1 ey1 ex2 ey2
    set error_outer [lay::grown [list $ex1 $ey1 $ex2 $ey2] [expr {0.76 + $ring_w}]]
    lay::tap_ring {*}$error_outer $ring_w mvpsd mvpsc
    set error_mid [expr {($ey1 + $ey2) / 2.0}]
    ring_to_trunk [expr {$ex1 + $ring_w / 2.0}] $error_mid $x_ctail

    # NMOS rows on VSS
    set vcms_y [expr {min($sense_low, [lindex $error_outer 1]) - 1.0}]
    set y [expr {$vcms_y - 1.5}]
    set ncascode_row [lay::ring_row [list \
            [list $n_cascode m8 -$casn_x VCASN [finger_columns $n_cascode FOLDP OUTP]] \
            [list $n_casn mb4 0 VCASN [finger_columns $n_casn VSS VCASN]] \
            [list $n_cascode m7 $casn_x VCASN [finger_columns $n_cascode FOLDN OUTN]]] \
        $y p VSS {OUTP 0 OUTN 0 FOLDP 1 FOLDN 1 VCASN 2} {VCASN 0} -$n_half $n_half]
    set y [expr {[lindex [dict get $ncascode_row ring] 1] + $ring_w}]
    set sinks [stack_rows $sink_rows $n_sink sink {N {IBIAS FOLDN} P {IBIAS FOLDP}} $n_pitch p VSS {FOLDN 0 FOLDP 1} {IBIAS 0} $n_half y]
    set controls [stack_rows $control_rows $n_unit sinkb {N {CMFB_IN FOLDN} P {CMFB_IN FOLDP}} $n_pitch p VSS {FOLDN 0 FOLDP 1} {CMFB_IN 0} $n_half y]
    set mirrors [stack_rows $mirror_rows $n_unit mbn {R {IBIAS IBIAS} M {IBIAS VBP} C {IBIAS VCASP}} $n_pitch p VSS {IBIAS 0 VBP 1 VCASP 2} {IBIAS 0} $n_half y]
    set loads [stack_rows $load_rows $n_unit mcl {P {CDUMP CDUMP} N {CMFB_OUT CMFB_OUT}} $n_pitch p VSS {CDUMP 0 CMFB_OUT 1} {CDUMP 0 CMFB_OUT 1} $n_half y]
    set n_bottom [expr {$y - $ring_w}]

    # trim DAC at the bottom
    set dac_fold_y [expr {$n_bottom - 1.2}]
    set dac_vdd_y [expr {$dac_fold_y - 0.8}]
    set dac_top [expr {$dac_vdd_y - 1.2}]
    set dac_y [expr {$dac_top - [lindex $dac_box 3]}]
    lay::place fc_ota_dac dac 0 $dac_y
    set dac_pins [dict get $pins fc_ota_dac]
    set dac_low [expr {$dac_y + [lindex $dac_box 1]}]
    set vss_y [expr {$dac_low - 1.0}]
    set ibias_y [expr {$vss_y - 0.8}]
    set cell_low [expr {$ibias_y - 1.0}]
    set cell_right [expr {max([lindex $dac_box 2], $x_vdd + 1.0)}]

    # trunks
    set pair_top [expr {$pair_y + [lindex $pair_box 3]}]
    set tail_y [expr {$pair_top + 1.0}]
    lay::vwire m2 0 0.5 [expr {$pair_top - 0.5}] [expr {$tail_y + 0.2}]
    lay::via_at m2 m3 0 $tail_y
    lay::trunk 0 $tail_y $tail_y [lmap row $tails {track $row TAIL}]

    # names for the wells' nets, which the layout rule reads from the GDS
    lay::net_label TAIL m3 0 $tail_y
    lay::net_label CTAIL m1 [expr {$ex1 + $ring_w / 2.0}] $error_mid
    set vbps [concat [lmap row $tails {gate $row VBP}] [lmap row $biases {track $row VBP}] \
        [lmap row $biases {gate $row VBP}] [lmap row $sources {gate $row VBP}] [lmap row $mirrors {track $row VBP}]]
    lay::trunk $x_vbp Inf -Inf $vbps
    lay::trunk $x_casn Inf -Inf [concat [lmap row $biases {track $row VCASN}] \
        [list [track $ncascode_row VCASN] [gate $ncascode_row VCASN]]]
    lay::trunk $x_casp Inf -Inf [concat [list [track $cascode_row VCASP] [gate $cascode_row VCASP]] \
        [lmap row $mirrors {track $row VCASP}]]
    lay::trunk $x_ctail $error_mid $error_mid [lmap row $biases {track $row CTAIL}]
    foreach side {1 -1} half {N P} {
        lay::trunk [expr {$side * $x_source}] Inf -Inf [concat [lmap row $sources {track $row SRC$half}] \
            [list [track $cascode_row SRC$half]]]
        set folds [list [track $ncascode_row FOLD$half]]
        foreach row [concat $sinks $controls] {
            lappend folds [track $row FOLD$half]
        }
        lay::trunk [expr {$side * $x_fold}] $dac_fold_y $fold_y $folds
        lay::via_at m2 m3 [expr {$side * $x_fold}] $fold_y
        lay::via_at m2 m3 [expr {$side * $x_fold}] $dac_fold_y
        lay::trunk [expr {$side * $x_out}] Inf -Inf [list [track $cascode_row OUT$half] [track $ncascode_row OUT$half]]
    }
    lay::trunk $x_ibias $ibias_y $ibias_y [concat [lmap row $sinks {gate $row IBIAS}] \
        [lmap row $mirrors {track $row IBIAS}] [lmap row $mirrors {gate $row IBIAS}]]
    lay::trunk $x_cmfb_out Inf -Inf [concat [list [track $error_row CMFB_OUT]] \
        [lmap row $loads {track $row CMFB_OUT}] [lmap row $loads {gate $row CMFB_OUT}]]
    lay::trunk $x_dump Inf -Inf [concat [list [track $error_row CDUMP]] \
        [lmap row $loads {track $row CDUMP}] [lmap row $loads {gate $row CDUMP}]]
    lay::trunk $x_vcms $vcms_y $vcms_y [list [gate $error_row VCMS]]

    # names for the inner nets that the layout rule and the benches find
    set bias_row [lindex $biases 0]
    foreach {net x row side} [list VBP $x_vbp $bias_row tracks VCASN $x_casn $bias_row tracks \
            VCASP $x_casp $cascode_row tracks CDUMP $x_dump $error_row tracks \
            SRCN $x_source $cascode_row tracks SRCP -$x_source $cascode_row tracks VCMS $x_vcms $error_row gates] {
        lay::net_label $net m3 $x [lindex [dict get $row $side $net] 0]
    }

    # sense network: outputs to their trunks, VCMS from below
    foreach net {OUTP OUTN} side {-1 1} {
        lassign [dict get $sense_pins $net] - x1 y1 x2 y2
        set y [expr {$sense_y + ($y1 + $y2) / 2.0}]
        set edge [expr {$side < 0 ? [lindex $sense_box 0] : [lindex $sense_box 2]}]
        lay::hwire m3 $y 0.5 [expr {$edge - $side * 0.5}] [expr {$side * $x_out}]
        set sense_out_y($net) $y
    }
    lassign [dict get $sense_pins VCMS] - x1 y1 x2 y2
    lay::vwire m2 0 0.5 [expr {$vcms_y - 0.2}] [expr {$sense_y + $y2}]
    lay::hwire m2 $vcms_y $lay::track_w 0 $x_vcms
    lay::via_at m2 m3 $x_vcms $vcms_y

    # DAC: folding nodes and VDD from above, VSS and IBIAS from below
    foreach net {FOLDN FOLDP} side {1 -1} {
        lassign [dict get $dac_pins $net] - x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        lay::vwire m3 $x $lay::trunk_w [expr {$dac_y + $y1}] [expr {$dac_fold_y + 0.2}]
        lay::via_at m2 m3 $x $dac_fold_y
        lay::hwire m2 $dac_fold_y $lay::track_w $x [expr {$side * $x_fold}]
    }
    lassign [dict get $dac_pins VDD] - x1 y1 x2 y2
    lay::rect m1 [expr {$x1}] [expr {$dac_y + $y1}] $x2 [expr {$dac_vdd_y + 0.2}]
    lay::via_at m1 m2 [expr {($x1 + $x2) / 2.0}] $dac_vdd_y
    lay::hwire m2 $dac_vdd_y $lay::track_w [expr {($x1 + $x2) / 2.0}] $x_vdd
    lay::via_at m2 m3 $x_vdd $dac_vdd_y
    set cascode_mid [expr {([lindex [dict get $cascode_row ring] 1] + [lindex [dict get $cascode_row ring] 3]) / 2.0}]
    ring_to_trunk [expr {$p_half - $ring_w / 2.0}] $cascode_mid $x_vdd
    lay::vwire m3 $x_vdd $lay::trunk_w [expr {$dac_vdd_y - 0.2}] [expr {$cascode_mid + 0.2}]

    lassign [dict get $dac_pins VSS] - x1 y1 x2 y2
    set vss_x [expr {($x1 + $x2) / 2.0}]
    lay::rect m1 $x1 $cell_low $x2 [expr {$dac_y + $y2}]
    lay::via_at m1 m2 $vss_x $vss_y
    lay::hwire m2 $vss_y $lay::track_w $x_vss $vss_x
    lay::via_at m2 m3 $x_vss $vss_y
    lassign [dict get $dac_pins VBN] - x1 y1 x2 y2
    set vbn_x [expr {($x1 + $x2) / 2.0}]
    lay::vwire m3 $vbn_x $lay::trunk_w [expr {$ibias_y - 0.2}] [expr {$dac_y + $y2}]
    lay::via_at m2 m3 $vbn_x $ibias_y
    lay::hwire m2 $ibias_y $lay::track_w $cell_left $vbn_x
    lay::via_at m2 m3 $x_ibias $ibias_y

    # VSS: the NMOS rings, the error amplifier's outer ring, the pair and the sense network
    set ncascode_mid [expr {([lindex [dict get $ncascode_row ring] 1] + [lindex [dict get $ncascode_row ring] 3]) / 2.0}]
    ring_to_trunk [expr {-$n_half + $ring_w / 2.0}] $ncascode_mid $x_vss
    set links {}
    lassign [dict get $pair_pins VSS] - x1 y1 x2 y2
    set link_x [expr {[lindex $pair_box 0] - 1.5}]
    lay::rect m1 $link_x [expr {$pair_y + $y1}] $x2 [expr {$pair_y + $y2}]
    lay::vwire m1 $link_x 0.4 [expr {$pair_y - 2.2}] [expr {$pair_y + $y2}]
    lappend links [list $link_x [expr {$pair_y - 2.0}]]
    lassign [dict get $sense_pins VSS] - x1 y1 x2 y2
    lappend links [list 0 [expr {$sense_y + ($y1 + $y2) / 2.0}]]
    lappend links [list [expr {([lindex $error_outer 0] + [lindex $error_outer 2]) / 2.0}] [expr {[lindex $error_outer 1] + $ring_w / 2.0}]]
    set vss_top $ncascode_mid
    foreach link $links {
        lassign $link x y
        lay::via_at m1 m4 $x $y
        # a lone via pad is under metal3's least area
        lay::rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        lay::hwire m4 $y 0.4 $x $x_vss
        lay::via_at m3 m4 $x_vss $y
        set vss_top [expr {max($vss_top, $y)}]
    }
    lay::vwire m3 $x_vss $lay::trunk_w [expr {$vss_y - 0.2}] [expr {$vss_top + 0.2}]

    # pins
    set pin_w 0.5
    set cell_top [expr {0.33}]
    lay::rect m1 -1.0 -0.29 1.0 $cell_top
    lay::pin VDD m1 -1.0 [expr {$cell_top - $pin_w}] 1.0 $cell_top 1
    lay::pin VSS m1 [expr {$vss_x - 0.25}] $cell_low [expr {$vss_x + 0.25}] [expr {$cell_low + $pin_w}] 2
    foreach net {INP INN} side {-1 1} index {3 4} edge [list $cell_left $cell_right] {
        lassign [dict get $pair_pins $net] - x1 y1 x2 y2
        set y1 [expr {$pair_y + $y1}]
        set y2 [expr {$pair_y + $y2}]
        lay::rect m2 [expr {$side < 0 ? $edge : $x1}] $y1 [expr {$side < 0 ? $x2 : $edge}] $y2
        lay::pin $net m2 [expr {min($edge, $edge - $side * $pin_w)}] $y1 [expr {max($edge, $edge - $side * $pin_w)}] $y2 $index
    }
    foreach net {OUTP OUTN} side {-1 1} index {5 6} edge [list $cell_left $cell_right] {
        set y $sense_out_y($net)
        lay::via_at m2 m3 [expr {$side * $x_out}] $y
        lay::hwire m2 $y 0.5 [expr {$side * $x_out}] $edge
        lay::pin $net m2 [expr {min($edge, $edge - $side * $pin_w)}] [expr {$y - 0.25}] [expr {max($edge, $edge - $side * $pin_w)}] [expr {$y + 0.25}] $index
    }
    lassign [gate $error_row VOCM] y low high
    lay::hwire m2 $y $lay::track_w $cell_left $low
    lay::pin VOCM m2 $cell_left [expr {$y - 0.2}] [expr {$cell_left + $pin_w}] [expr {$y + 0.2}] 7
    lay::pin IBIAS m2 $cell_left [expr {$ibias_y - 0.2}] [expr {$cell_left + $pin_w}] [expr {$ibias_y + 0.2}] 8
    set index 9
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lassign [dict get $dac_pins TRIM$bit] - x1 y1 x2 y2
        lay::rect m3 $x1 $cell_low $x2 [expr {$dac_y + $y2}]
        lay::pin TRIM$bit m3 $x1 $cell_low $x2 [expr {$cell_low + $pin_w}] $index
        incr index
    }
    lassign [track [lindex $loads end] CMFB_OUT] y low high
    lay::hwire m2 $y $lay::track_w $cell_left $low
    lay::pin CMFB_OUT m2 $cell_left [expr {$y - 0.2}] [expr {$cell_left + $pin_w}] [expr {$y + 0.2}] 16
    lay::trunk $x_cmfb_in Inf -Inf [lmap row $controls {gate $row CMFB_IN}]
    lassign [gate [lindex $controls 0] CMFB_IN] y low high
    lay::hwire m2 $y $lay::track_w $high $cell_right
    lay::pin CMFB_IN m2 [expr {$cell_right - $pin_w}] [expr {$y - 0.2}] $cell_right [expr {$y + 0.2}] 17

    foreach {name rows} [list tail $tail_rows bias $bias_rows source $source_rows sink $sink_rows \
            sink_cmfb $control_rows mirror $mirror_rows cmfb_load $load_rows] {
        foreach pattern $rows {
            puts "row $name [join $pattern {}]"
        }
    }
    puts [format "rings %.3f um a side (PMOS), %.3f um (NMOS)" $p_half $n_half]
    puts [format "cell %.3f x %.3f um" [expr {$cell_right - $cell_left}] [expr {$cell_top - $cell_low}]]
    lay::write_out $top
}

if {[catch {draw_core $root} message]} {
    puts stderr "fc_ota_core: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
