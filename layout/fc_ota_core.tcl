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

# Mirror image of a right half: a letter's partner on the left
proc mirrored {right swap} {
    set left {}
    foreach letter [lreverse $right] {
        lappend left [string map $swap $letter]
    }
    return [concat $left $right]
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
    foreach {group expected} {source 11 tail 22 sink 20 sink_cmfb 3 bias_ref 4 bias_mirror_n 4
            bias_diode_p 4 bias_mirror_p 4 cmfb_tail 6 cmfb_load 3 cascode_p 1 cascode_n 1 cmfb_pair 1 bias_casn 1 bias_casp 1} {
        if {[dict get $size $group,m] != $expected} {
            error "the floorplan holds $expected units of $group, not [dict get $size $group,m]"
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

    # sizes
    set gap_x 0.4
    set row_gap 2.5
    set ring_w 0.29
    set p_pitch [expr {[lindex [dict get $p_unit diffusion] 2] * 2 + $gap_x}]
    set n_pitch [expr {[lindex [dict get $n_sink diffusion] 2] * 2 + $gap_x}]
    set p_half 61.0
    set n_half 63.5

    # trunks, P side on the left and N side on the right
    set x_out 26.0
    set x_fold 28.0
    set x_source 40.0
    set x_casp 57.0
    set x_casn 58.5
    set x_vdd 63.5
    set x_cmfb_out -44.0
    set x_dump -46.0
    set x_vcms -48.0
    set x_ctail -50.0
    set x_vbp -58.0
    set x_vss -69.0
    set x_ibias -71.0
    set cell_left -72.0

    # PMOS rows on VDD
    set y 0.0
    set tail_row [lay::ring_row [unit_devices $p_unit mt [concat D [lrepeat 22 T] D] {T {VBP TAIL}} $p_pitch VDD] \
        $y n VDD {TAIL 0} {VBP 0} -$p_half $p_half]
    set y [expr {[lindex [dict get $tail_row ring] 1] + $ring_w}]
    set bias_pattern [mirrored {B B F F C C C D} {}]
    set bias_row [lay::ring_row [unit_devices $p_unit mbp $bias_pattern {B {VBP VBP} F {VBP VCASN} C {VBP CTAIL}} $p_pitch VDD] \
        $y n VDD {VBP 0 VCASN 1 CTAIL 2} {VBP 0} -$p_half $p_half]
    set y [expr {[lindex [dict get $bias_row ring] 1] + $ring_w}]
    set source_pattern [concat D [mirrored {N P N P N N P N P N P} {N P P N}] D]
    set source_row [lay::ring_row [unit_devices $p_unit msrc $source_pattern {N {VBP SRCN} P {VBP SRCP}} $p_pitch VDD] \
        $y n VDD {SRCN 0 SRCP 1} {VBP 0} -$p_half $p_half]
    set y [expr {[lindex [dict get $source_row ring] 1] + $ring_w}]
    set cascode_x [expr {[lindex [dict get $p_casp diffusion] 2] + 1.0 + [lindex [dict get $p_cascode diffusion] 2]}]
    set cascode_row [lay::ring_row [list \
            [list $p_cascode m10 -$cascode_x VCASP [finger_columns $p_cascode SRCP OUTP]] \
            [list $p_casp mb6 0 VCASP [finger_columns $p_casp VDD VCASP]] \
            [list $p_cascode m9 $cascode_x VCASP [finger_columns $p_cascode SRCN OUTN]]] \
        $y n VDD {OUTP 0 OUTN 0 SRCP 1 SRCN 1 VCASP 2} {VCASP 0} -$p_half $p_half]
    set p_bottom [lindex [dict get $cascode_row ring] 1]

    # input pair on the axis
    set pair_box [list -10.66 -9.56 10.66 9.56]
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
    set sense_box [list -22.86 -51.15 22.86 28.125]
    set sense_top [expr {$fold_y - 2.0}]
    set sense_y [expr {$sense_top - [lindex $sense_box 3]}]
    lay::place fc_ota_sense sense 0 $sense_y
    set sense_pins [dict get $pins fc_ota_sense]
    set sense_low [expr {$sense_y + [lindex $sense_box 1]}]

    # error amplifier left of the sense network, in a well on CTAIL inside a p+ ring on VSS
    set error_x [expr {$x_dump + 2.0 + 0.76 + 2 * $ring_w + 0.3 + [lindex [dict get $p_error diffusion] 2]}]
    set error_pitch [expr {2 * [lindex [dict get $p_error diffusion] 2] + 1.0}]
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
    set vcms_y [expr {$sense_low - 1.0}]
    set y [expr {$vcms_y - 1.5}]
    set casn_x [expr {[lindex [dict get $n_casn diffusion] 2] + 1.0 + [lindex [dict get $n_cascode diffusion] 2]}]
    set ncascode_row [lay::ring_row [list \
            [list $n_cascode m8 -$casn_x VCASN [finger_columns $n_cascode FOLDP OUTP]] \
            [list $n_casn mb4 0 VCASN [list VSS VCASN]] \
            [list $n_cascode m7 $casn_x VCASN [finger_columns $n_cascode FOLDN OUTN]]] \
        $y p VSS {OUTP 0 OUTN 0 FOLDP 1 FOLDN 1 VCASN 2} {VCASN 0} -$n_half $n_half]
    set y [expr {[lindex [dict get $ncascode_row ring] 1] + $ring_w}]
    set sink_rows {}
    foreach right {{N P N P N} {P N P N P} {N P N P N} {P N P N P}} index {1 2 3 4} {
        set pattern [concat D [mirrored $right {N P P N}] D]
        set row [lay::ring_row [unit_devices $n_sink sink$index $pattern {N {IBIAS FOLDN} P {IBIAS FOLDP}} $n_pitch VSS] \
            $y p VSS {FOLDN 0 FOLDP 1} {IBIAS 0} -$n_half $n_half]
        lappend sink_rows $row
        set y [expr {[lindex [dict get $row ring] 1] + $ring_w}]
    }
    set pattern [concat D [mirrored {N P N} {N P P N}] D]
    set control_row [lay::ring_row [unit_devices $n_unit sinkb $pattern {N {CMFB_IN FOLDN} P {CMFB_IN FOLDP}} $n_pitch VSS] \
        $y p VSS {FOLDN 0 FOLDP 1} {CMFB_IN 0} -$n_half $n_half]
    set y [expr {[lindex [dict get $control_row ring] 1] + $ring_w}]
    set pattern [concat D [mirrored {R R M M C C} {}] D]
    set mirror_row [lay::ring_row [unit_devices $n_unit mbn $pattern {R {IBIAS IBIAS} M {IBIAS VBP} C {IBIAS VCASP}} $n_pitch VSS] \
        $y p VSS {IBIAS 0 VBP 1 VCASP 2} {IBIAS 0} -$n_half $n_half]
    set y [expr {[lindex [dict get $mirror_row ring] 1] + $ring_w}]
    set pattern [concat D [mirrored {O L O} {O L L O}] D]
    set load_row [lay::ring_row [unit_devices $n_unit mcl $pattern {L {CDUMP CDUMP} O {CMFB_OUT CMFB_OUT}} $n_pitch VSS] \
        $y p VSS {CDUMP 0 CMFB_OUT 1} {CDUMP 0 CMFB_OUT 1} -$n_half $n_half]
    set n_bottom [lindex [dict get $load_row ring] 1]

    # trim DAC at the bottom
    set dac_box [list -67.295 -38.865 67.295 30.19]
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
    set cell_right [lindex $dac_box 2]

    # trunks
    set pair_top [expr {$pair_y + [lindex $pair_box 3]}]
    set tail_y [expr {$pair_top + 1.0}]
    lay::vwire m2 0 0.5 [expr {$pair_top - 0.5}] [expr {$tail_y + 0.2}]
    lay::via_at m2 m3 0 $tail_y
    lay::trunk 0 $tail_y $tail_y [list [track $tail_row TAIL]]

    # names for the wells' nets, which the layout rule reads from the GDS
    lay::select_box 0 $tail_y 0 $tail_y
    label TAIL c m3
    lay::select_box [expr {$ex1 + $ring_w / 2.0}] $error_mid [expr {$ex1 + $ring_w / 2.0}] $error_mid
    label CTAIL c m1
    lay::trunk $x_vbp Inf -Inf [list [gate $tail_row VBP] [track $bias_row VBP] [gate $bias_row VBP] \
        [gate $source_row VBP] [track $mirror_row VBP]]
    lay::trunk $x_casn Inf -Inf [list [track $bias_row VCASN] [track $ncascode_row VCASN] [gate $ncascode_row VCASN]]
    lay::trunk $x_casp Inf -Inf [list [track $cascode_row VCASP] [gate $cascode_row VCASP] [track $mirror_row VCASP]]
    lay::trunk $x_ctail $error_mid $error_mid [list [track $bias_row CTAIL]]
    foreach side {1 -1} half {N P} {
        lay::trunk [expr {$side * $x_source}] Inf -Inf [list [track $source_row SRC$half] [track $cascode_row SRC$half]]
        set folds [list [track $ncascode_row FOLD$half] [track $control_row FOLD$half]]
        foreach row $sink_rows {
            lappend folds [track $row FOLD$half]
        }
        lay::trunk [expr {$side * $x_fold}] $dac_fold_y $fold_y $folds
        lay::via_at m2 m3 [expr {$side * $x_fold}] $fold_y
        lay::via_at m2 m3 [expr {$side * $x_fold}] $dac_fold_y
        lay::trunk [expr {$side * $x_out}] Inf -Inf [list [track $cascode_row OUT$half] [track $ncascode_row OUT$half]]
    }
    lay::trunk $x_ibias $ibias_y $ibias_y [concat [lmap row $sink_rows {gate $row IBIAS}] \
        [list [track $mirror_row IBIAS] [gate $mirror_row IBIAS]]]
    lay::trunk $x_cmfb_out Inf -Inf [list [track $error_row CMFB_OUT] [track $load_row CMFB_OUT] [gate $load_row CMFB_OUT]]
    lay::trunk $x_dump Inf -Inf [list [track $error_row CDUMP] [track $load_row CDUMP] [gate $load_row CDUMP]]
    lay::trunk $x_vcms $vcms_y $vcms_y [list [gate $error_row VCMS]]

    # sense network: outputs to their trunks, VCMS from below
    foreach net {OUTP OUTN} side {-1 1} {
        lassign [dict get $sense_pins $net] - x1 y1 x2 y2
        set y [expr {$sense_y + ($y1 + $y2) / 2.0}]
        set edge [expr {$side * [lindex $sense_box 2]}]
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
    lassign [track $load_row CMFB_OUT] y low high
    lay::hwire m2 $y $lay::track_w $cell_left $low
    lay::pin CMFB_OUT m2 $cell_left [expr {$y - 0.2}] [expr {$cell_left + $pin_w}] [expr {$y + 0.2}] 16
    lassign [gate $control_row CMFB_IN] y low high
    lay::hwire m2 $y $lay::track_w $high $cell_right
    lay::pin CMFB_IN m2 [expr {$cell_right - $pin_w}] [expr {$y - 0.2}] $cell_right [expr {$y + 0.2}] 17

    puts [format "cell %.3f x %.3f um" [expr {$cell_right - $cell_left}] [expr {$cell_top - $cell_low}]]
    lay::write_out $top
}

if {[catch {draw_core $root} message]} {
    puts stderr "fc_ota_core: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
