# fc_ota: the core with its common-mode control strapped from CMFB_OUT to CMFB_IN

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here procs.tcl]

proc draw_top {root} {
    lay::copy_subcell fc_ota_core
    set core_pins [lay::cell_pins fc_ota_core.mag]

    # The core sits at the origin, so its pins' coordinates hold in the top cell.
    set top fc_ota
    load $top -silent
    lay::place fc_ota_core core 0 0
    set inner [lay::instance_box core]
    lassign $inner left bottom right top_y

    # The layout rule reads the wells' nets from the top cell's labels alone,
    # and signoff finds an inner net of a fault's layout only by a top-cell
    # label with its name in the flattened schematic, so these are named again
    # here, each on a patch of the metal over the core's via.
    foreach {net name} {TAIL TAIL CTAIL CTAIL VCMS xcore_VCMS} {
        lassign [dict get $core_pins $net] layer x1 y1 x2 y2
        set metal [string map {via1 m2 via2 m3} $layer]
        lay::rect $metal {*}[lay::grown [list $x1 $y1 $x2 $y2] 0.15]
        label $name c $metal
    }

    # sizes
    set gap 1.0
    set strap_w 0.6
    set margin 0.5
    set pin_w 0.5
    set reach [expr {$gap + $strap_w + $margin}]
    set outer [list [expr {$left - $reach}] [expr {$bottom - $reach}] [expr {$right + $reach}] $top_y]
    set strap_left [expr {$left - $gap - $strap_w / 2.0}]
    set strap_right [expr {$right + $gap + $strap_w / 2.0}]
    set strap_low [expr {$bottom - $gap - $strap_w / 2.0}]

    # CMFB strap. The core's MIM capacitors use metal3 and metal4, so the strap
    # runs on metal4 outside the core, round its left, bottom and right sides.
    # Both CMFB pins lie below OUTP and OUTN, which keeps it clear of the outputs.
    set half [expr {$strap_w / 2.0}]
    foreach net {CMFB_OUT CMFB_IN} x [list $strap_left $strap_right] {
        lassign [dict get $core_pins $net] - x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        lay::rect m2 [expr {min($x1, $x)}] $y1 [expr {max($x2, $x)}] $y2
        lay::via m2 m4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        lay::vwire m4 $x $strap_w [expr {$strap_low - $half}] [expr {$y + $half}]
    }
    lay::hwire m4 $strap_low $strap_w [expr {$strap_left - $half}] [expr {$strap_right + $half}]

    # ports, in the order of the netlist
    set index 1
    foreach net {VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0} {
        lay::edge_pin $net [dict get $core_pins $net] $inner $outer $pin_w $index
        incr index
    }

    lassign $outer x1 y1 x2 y2
    puts [format "cell %.3f x %.3f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    lay::write_out $top
}

if {[catch {draw_top $root} message]} {
    puts stderr "fc_ota: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
