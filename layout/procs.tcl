# Magic drawing procedures shared by the sky130A layouts, in um

namespace eval lay {
    # metal below and above each cut, their enclosures and the cut's smallest drawn size
    variable cuts {
        mcon {li 0.0 m1 0.06 0.17}
        via1 {m1 0.03 m2 0.03 0.26}
        via2 {m2 0.045 m3 0.025 0.28}
        via3 {m3 0.03 m4 0.005 0.32}
    }
    variable levels {li m1 m2 m3 m4}

    # metal1 over a gate contact in x and y, as the generator draws it
    variable gate_cover {0.06 0.03}

    # tap rings: tap beyond the contact at a run's end, and contact gap at the corners
    variable tap_end 0.12
    variable corner_gap 0.2

    # sky130A's lambda in um, the unit of a cell file without magscale
    variable lambda 0.01
}

# Inputs

# The sizes a layout is drawn from: the design.tcl that ALBSIZER_DESIGN names,
# or the default design's
proc lay::design_file {root} {
    if {[info exists ::env(ALBSIZER_DESIGN)] && $::env(ALBSIZER_DESIGN) ne ""} {
        set path $::env(ALBSIZER_DESIGN)
    } else {
        set path [file join $root build fc_ota design.tcl]
    }
    if {![file isfile $path]} {
        error "no sizes to draw from: $path is not a file"
    }
    return $path
}

# Magic views of a subcell, drawn in its own run folder beside this one. They
# are copied so that Magic writes nothing back into that folder.
proc lay::copy_subcell {cell} {
    set paths [glob -nocomplain [file join [pwd] .. $cell *.mag]]
    if {![llength $paths]} {
        error "$cell is not drawn: no Magic views in [file normalize [file join [pwd] .. $cell]]"
    }
    foreach path $paths {
        file copy -force $path .
    }
}

# Geometry

proc lay::on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc lay::um {value} {
    return [format "%.3fum" [on_grid $value]]
}

proc lay::ordered {x1 y1 x2 y2} {
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc lay::grown {rect by} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc lay::select_box {x1 y1 x2 y2} {
    lassign [ordered $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc lay::rect {layer x1 y1 x2 y2} {
    select_box $x1 $y1 $x2 $y2
    paint $layer
}

# Straps by centre line: horizontal at y from x1 to x2, or vertical at x
proc lay::hwire {layer y width x1 x2} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc lay::vwire {layer x width y1 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vias

# Cuts from metal level bottom up to top over the rectangle, each cut grown to
# its smallest size and each metal to its enclosure
proc lay::via {bottom top x1 y1 x2 y2} {
    variable cuts
    variable levels
    set from [lsearch $levels $bottom]
    set to [lsearch $levels $top]
    if {$from < 0 || $to <= $from} {
        error "no via from $bottom to $top"
    }
    set area [ordered $x1 $y1 $x2 $y2]
    foreach cut [lrange [dict keys $cuts] $from [expr {$to - 1}]] {
        lassign [dict get $cuts $cut] lower lower_enclosure upper upper_enclosure smallest
        lassign $area x1 y1 x2 y2
        set grow_x [expr {max(0.0, ($smallest - ($x2 - $x1)) / 2.0)}]
        set grow_y [expr {max(0.0, ($smallest - ($y2 - $y1)) / 2.0)}]
        set cut_rect [list [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]]
        rect $lower {*}[grown $cut_rect $lower_enclosure]
        rect $upper {*}[grown $cut_rect $upper_enclosure]
        rect $cut {*}$cut_rect
    }
}

proc lay::via_at {bottom top x y} {
    via $bottom $top $x $y $x $y
}

# A via stack at x that fills a horizontal track from y1 to y2 without widening it
proc lay::track_via {bottom top x y1 y2} {
    variable cuts
    variable levels
    set margin 0.0
    foreach cut [lrange [dict keys $cuts] [lsearch $levels $bottom] [expr {[lsearch $levels $top] - 1}]] {
        lassign [dict get $cuts $cut] - lower_enclosure - upper_enclosure
        set margin [expr {max($margin, $lower_enclosure, $upper_enclosure)}]
    }
    via $bottom $top $x [expr {$y1 + $margin}] $x [expr {$y2 - $margin}]
}

# Devices

# Draws one device with the kit's generator and returns the name of its cell.
# The generator also places an instance in the edit cell, which is deleted.
proc lay::device {model args} {
    box values 0 0 0 0
    magic::gencell sky130::$model lay_new_device {*}$args
    set cell [instance list celldef lay_new_device]
    select cell lay_new_device
    delete
    select clear
    return $cell
}

# Rectangles of a cell by layer, about the cell's origin. Magic has no command
# that lists them, so the cell is saved into the run folder and its file read.
proc lay::shapes {cell} {
    set top [cellname list window]
    load $cell
    save $cell
    load $top
    variable lambda
    set unit $lambda
    set found [dict create]
    set channel [open $cell.mag r]
    set layer ""
    foreach line [split [read $channel] \n] {
        # a cell written after Magic refined its grid counts in a fraction of lambda
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {$lambda * $numerator / double($denominator)}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set rect {}
            foreach value [list $x1 $y1 $x2 $y2] {
                lappend rect [on_grid [expr {$value * $unit}]]
            }
            dict lappend found $layer $rect
        }
    }
    close $channel
    return $found
}

proc lay::bounds {rects} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# What the wiring needs to know of a MOS cell from the generator:
#   columns    x of each source and drain contact column, left to right
#   contacts   y span of those columns
#   gates      gate contact rectangles, left to right
#   diffusion, poly, well   bounding boxes
proc lay::mos_outline {cell} {
    set shapes [shapes $cell]
    set diffusion {}
    set poly {}
    set columns {}
    set spans {}
    set well {}
    dict for {layer rects} $shapes {
        if {[regexp {^(mv)?[np]diffc$} $layer]} {
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                lappend columns [on_grid [expr {($x1 + $x2) / 2.0}]]
                lappend spans $rect
            }
        }
        if {[regexp {^(mv)?[np](diff|diffc|mos)$} $layer]} {
            lappend diffusion {*}$rects
        }
        if {[regexp {^(poly|polycont|(mv)?[np]mos)$} $layer]} {
            lappend poly {*}$rects
        }
        if {$layer in {nwell pwell}} {
            lappend well {*}$rects
        }
    }
    if {![dict exists $shapes polycont]} {
        error "$cell has no gate contacts"
    }
    set contacts [bounds $spans]
    return [dict create \
        columns [lsort -real -unique $columns] \
        contacts [list [lindex $contacts 1] [lindex $contacts 3]] \
        gates [lsort -real -index 0 [dict get $shapes polycont]] \
        diffusion [bounds $diffusion] \
        poly [bounds $poly] \
        well [bounds $well]]
}

# What the wiring needs to know of a resistor cell from the generator:
#   columns   {x bottom top} for each segment from the left, where bottom and
#             top are the metal1 pads over its end contacts
#   heads     bounding box of the segments with their end contacts
proc lay::resistor_outline {cell} {
    set shapes [shapes $cell]
    if {![dict exists $shapes xpolycontact]} {
        error "$cell has no resistor end contacts"
    }
    set metal {}
    foreach layer {metal1 viali} {
        if {[dict exists $shapes $layer]} {
            lappend metal {*}[dict get $shapes $layer]
        }
    }
    set heads [dict get $shapes xpolycontact]
    set pads {}
    foreach head $heads {
        lassign $head hx1 hy1 hx2 hy2
        set parts {}
        foreach rect $metal {
            lassign $rect x1 y1 x2 y2
            if {$x1 < $hx2 && $hx1 < $x2 && $y1 < $hy2 && $hy1 < $y2} {
                lappend parts $rect
            }
        }
        if {![llength $parts]} {
            error "an end contact of $cell at ($hx1, $hy1) has no metal1 over it"
        }
        lappend pads [list [on_grid [expr {($hx1 + $hx2) / 2.0}]] [bounds $parts]]
    }

    set columns {}
    foreach x [lsort -real -unique [lmap pad $pads {lindex $pad 0}]] {
        set ends [lsort -real -index 1 [lmap pad $pads {
            if {[lindex $pad 0] != $x} continue
            lindex $pad 1
        }]]
        if {[llength $ends] != 2} {
            error "the segment of $cell at x $x has [llength $ends] end contacts, not 2"
        }
        lappend columns [list $x {*}$ends]
    }
    return [dict create columns $columns heads [bounds $heads]]
}

# Places cell with its origin at (x, y), upright (0), flipped upside down (v)
# or mirrored left to right (h)
proc lay::place {cell name x y {orientation 0}} {
    if {$orientation ni {0 v h}} {
        error "orientation $orientation is not 0, v or h"
    }
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# A rectangle of a cell placed at (x, y), in the parent's coordinates
proc lay::placed {rect x y {orientation 0}} {
    lassign $rect x1 y1 x2 y2
    if {$orientation eq "v"} {
        return [ordered [expr {$x + $x1}] [expr {$y - $y1}] [expr {$x + $x2}] [expr {$y - $y2}]]
    }
    if {$orientation eq "h"} {
        return [ordered [expr {$x - $x1}] [expr {$y + $y1}] [expr {$x - $x2}] [expr {$y + $y2}]]
    }
    return [ordered [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# Places a row of units centred on x, named from their kinds, and returns
# {kind name x} for each. Neighbours share their outer contact column, so the
# row is one diffusion with an even finger pitch; that needs an even finger count.
proc lay::mos_row {cell outline kinds x y orientation suffix} {
    set columns [dict get $outline columns]
    if {[llength $columns] % 2 == 0} {
        error "$cell has an odd finger count, so its outer columns can't be shared"
    }
    set pitch [expr {[lindex $columns end] - [lindex $columns 0]}]
    set count [llength $kinds]
    set units {}
    set index 0
    foreach kind $kinds {
        set unit_x [expr {$x + ($index - ($count - 1) / 2.0) * $pitch}]
        set name [string tolower $kind]${suffix}_$index
        place $cell $name $unit_x $y $orientation
        lappend units [list $kind $name $unit_x]
        incr index
    }
    return $units
}

# The metal1 bar over a unit's gate contacts, height tall and growing away from
# the diffusion, in the parent's coordinates
proc lay::gate_bar {outline x y orientation height} {
    variable gate_cover
    lassign $gate_cover cover_x cover_y
    set gates [dict get $outline gates]
    set x1 [expr {[lindex $gates 0 0] - $cover_x}]
    set x2 [expr {[lindex $gates end 2] + $cover_x}]
    if {[lindex $gates 0 3] < [lindex [dict get $outline diffusion] 1]} {
        set y2 [expr {[lindex $gates 0 3] + $cover_y}]
        set y1 [expr {$y2 - $height}]
    } else {
        set y1 [expr {[lindex $gates 0 1] - $cover_y}]
        set y2 [expr {$y1 + $height}]
    }
    return [placed [list $x1 $y1 $x2 $y2] $x $y $orientation]
}

# Wells and taps

# A closed tap ring of the given width inside the outer rectangle: diffusion,
# li and metal1 all round, with contacts and mcon on each run. The contacts stay
# off the corners, where Magic would cut the two runs' squares too close together.
proc lay::tap_ring {x1 y1 x2 y2 width tap contact} {
    variable tap_end
    variable corner_gap
    lassign [ordered $x1 $y1 $x2 $y2] x1 y1 x2 y2
    set inner_x1 [expr {$x1 + $width}]
    set inner_y1 [expr {$y1 + $width}]
    set inner_x2 [expr {$x2 - $width}]
    set inner_y2 [expr {$y2 - $width}]
    foreach side [list \
            [list $x1 $y1 $x2 $inner_y1] \
            [list $x1 $inner_y2 $x2 $y2] \
            [list $x1 $y1 $inner_x1 $y2] \
            [list $inner_x2 $y1 $x2 $y2]] {
        rect $tap {*}$side
        rect li {*}$side
        rect m1 {*}$side
    }

    set in [expr {($width - 0.17) / 2.0}]
    if {$in < 0.06 - 1e-6} {
        error "a tap ring $width wide has no room for contacts"
    }
    set run_y1 [expr {$inner_y1 + $corner_gap}]
    set run_y2 [expr {$inner_y2 - $corner_gap}]
    foreach run [list \
            [list [expr {$x1 + $tap_end}] [expr {$y1 + $in}] [expr {$x2 - $tap_end}] [expr {$inner_y1 - $in}]] \
            [list [expr {$x1 + $tap_end}] [expr {$inner_y2 + $in}] [expr {$x2 - $tap_end}] [expr {$y2 - $in}]] \
            [list [expr {$x1 + $in}] $run_y1 [expr {$inner_x1 - $in}] $run_y2] \
            [list [expr {$inner_x2 + $in}] $run_y1 [expr {$x2 - $in}] $run_y2]] {
        rect $contact {*}$run
        rect mcon {*}$run
    }
}

# Pins

# A port labelled on metal; index sets its place in the port order
proc lay::pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Output

# Writes top.gds into the run folder, then extracts a flattened copy into
# flat/top.ext, so every device there has top-level coordinates
proc lay::write_out {top} {
    load $top
    writeall force $top
    gds write $top.gds

    select top cell
    set flat ${top}_flat
    flatten $flat
    load $flat
    select top cell
    file mkdir flat
    extract cell flat/$top
    if {![file exists flat/$top.ext]} {
        error "Magic wrote no flat/$top.ext"
    }
    load $top
}

# Subcells

# Port labels of a cell file: name -> {layer x1 y1 x2 y2} in um about its origin
proc lay::cell_pins {path} {
    variable lambda
    set unit $lambda
    set pins [dict create]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {$lambda * $numerator / double($denominator)}]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            set rect {}
            foreach value [list $x1 $y1 $x2 $y2] {
                lappend rect [on_grid [expr {$value * $unit}]]
            }
            dict set pins $name [list $layer {*}$rect]
        }
    }
    return $pins
}

# Rows

namespace eval lay {
    # metal2 tracks inside a row's ring, and metal3 trunks between rows
    variable track_w 0.4
    variable track_pitch 0.8
    variable trunk_w 0.4
    # metal1 over a contact column, as the generator draws it
    variable column_w 0.23
}

# Wires one placed MOS cell. columns gives a net for each contact column from
# the left and gate the net of its gates. A terminal on the ring's net runs on
# metal1 straight to the ring, any other to its metal2 track: columns to the
# tracks above the cell, gates to those below. Returns {side net x} for each
# via, side being tracks above or gates below.
proc lay::wire_mos {outline x y gate columns ring_net ring_low ring_high above below} {
    variable column_w
    variable gate_cover
    lassign $gate_cover cover_x cover_y
    set xs [dict get $outline columns]
    if {[llength $xs] != [llength $columns]} {
        error "[llength $columns] column nets for [llength $xs] columns"
    }
    set contact_y [expr {$y + [lindex [dict get $outline contacts] 1] - 0.1}]
    set vias {}
    foreach column $xs net $columns {
        set column_x [expr {$x + $column}]
        if {$net eq $ring_net} {
            vwire m1 $column_x $column_w $contact_y $ring_high
            continue
        }
        set track_y [dict get $above $net]
        vwire m1 $column_x $column_w $contact_y $track_y
        via_at m1 m2 $column_x $track_y
        lappend vias [list tracks $net $column_x]
    }

    set gates [dict get $outline gates]
    set bar_x1 [expr {$x + [lindex $gates 0 0] - $cover_x}]
    set bar_x2 [expr {$x + [lindex $gates end 2] + $cover_x}]
    set bar_y1 [expr {$y + [lindex $gates 0 1] - $cover_y}]
    set bar_y2 [expr {$y + [lindex $gates 0 3] + $cover_y}]
    rect m1 $bar_x1 $bar_y1 $bar_x2 $bar_y2
    set middle [expr {($bar_x1 + $bar_x2) / 2.0}]
    if {$gate eq $ring_net} {
        vwire m1 $middle 0.4 $ring_low $bar_y2
    } else {
        set track_y [dict get $below $gate]
        vwire m1 $middle $column_w $track_y $bar_y2
        via_at m1 m2 $middle $track_y
        lappend vias [list gates $gate $middle]
    }
    return $vias
}

# A row's tap ring, and the diffusion's least space to it: n+ tap in the
# n-well, p+ tap outside
proc lay::ring_width {} {
    return 0.29
}

proc lay::ring_space {tap} {
    return [expr {$tap eq "n" ? 0.3 : 0.4}]
}

# A row of MOS cells in its own tap ring, the ring's top run at top. devices
# lists {outline name x gate columns}, all placed upright with their
# diffusions' tops in line. above and below give each net's track slot,
# counted from the cells; nets that never meet in x may share a slot. The
# ring reaches out to x1 and x2 unless the cells need more. Returns a dict:
#   ring    outer rectangle
#   tracks  net -> {y x1 x2} above the cells
#   gates   net -> {y x1 x2} below them
proc lay::ring_row {devices top tap ring_net above below {x1 Inf} {x2 -Inf}} {
    variable track_w
    variable track_pitch
    set ring_w [ring_width]
    set space [ring_space $tap]
    set margin 0.5

    set slots_above [expr {[llength [lsort -unique [dict values $above]]]}]
    set inner_top [expr {$top - $ring_w}]
    set diff_top [expr {$inner_top - $margin - $slots_above * $track_pitch - 0.4}]
    set above_y [dict create]
    dict for {net slot} $above {
        dict set above_y $net [expr {$diff_top + 0.6 + $slot * $track_pitch}]
    }

    set gate_low Inf
    set placed {}
    foreach device $devices {
        lassign $device outline name x
        lassign [dict get $outline diffusion] dx1 - dx2 dy2
        set y [expr {$diff_top - $dy2}]
        set gate_low [expr {min($gate_low, $y + [lindex [dict get $outline gates] 0 1], $y + [lindex [dict get $outline poly] 1])}]
        set x1 [expr {min($x1, $x + $dx1 - $space - $ring_w)}]
        set x2 [expr {max($x2, $x + $dx2 + $space + $ring_w)}]
        lappend placed [list {*}$device $y]
    }
    set slots_below [expr {[llength [lsort -unique [dict values $below]]]}]
    set below_y [dict create]
    dict for {net slot} $below {
        dict set below_y $net [expr {$gate_low - 0.6 - $slot * $track_pitch}]
    }
    set inner_low [expr {$gate_low - 0.6 - max(0, $slots_below - 1) * $track_pitch - $track_w / 2.0 - $margin}]
    set bottom [expr {$inner_low - $ring_w}]

    set vias {}
    foreach device $placed {
        lassign $device outline name x gate columns y
        place [dict get $outline cell] $name $x $y
        lappend vias {*}[wire_mos $outline $x $y $gate $columns $ring_net \
            [expr {$inner_low - $ring_w / 2.0}] [expr {$inner_top + $ring_w / 2.0}] $above_y $below_y]
    }

    set found [dict create tracks {} gates {}]
    foreach via $vias {
        lassign $via side net x
        set y [dict get [expr {$side eq "tracks" ? $above_y : $below_y}] $net]
        if {[dict exists $found $side $net]} {
            lassign [dict get $found $side $net] - low high
            dict set found $side $net [list $y [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set found $side $net [list $y $x $x]
        }
    }
    foreach side {tracks gates} {
        dict for {net track} [dict get $found $side] {
            lassign $track y low high
            hwire m2 $y $track_w [expr {$low - 0.2}] [expr {$high + 0.2}]
        }
    }

    if {$tap eq "n"} {
        rect nwell {*}[grown [list $x1 $bottom $x2 $top] 0.33]
        tap_ring $x1 $bottom $x2 $top $ring_w mvnsd mvnsc
    } else {
        tap_ring $x1 $bottom $x2 $top $ring_w mvpsd mvpsc
    }
    return [dict create ring [list $x1 $bottom $x2 $top] {*}$found]
}

# A metal3 trunk at x from y1 to y2, with a via to each metal2 track
# {y x1 x2} that it meets; a track that stops short is drawn out to it
proc lay::trunk {x y1 y2 tracks} {
    variable track_w
    variable trunk_w
    foreach track $tracks {
        lassign $track y low high
        if {$x < $low || $x > $high} {
            hwire m2 $y $track_w [expr {min($x, $low)}] [expr {max($x, $high)}]
        }
        via_at m2 m3 $x $y
        set y1 [expr {min($y1, $y)}]
        set y2 [expr {max($y2, $y)}]
    }
    # a trunk to one track alone is grown past metal3's least area of 0.24 um2
    set reach [expr {max($trunk_w / 2.0, (0.25 / $trunk_w - ($y2 - $y1)) / 2.0)}]
    vwire m3 $x $trunk_w [expr {$y1 - $reach}] [expr {$y2 + $reach}]
}

# Placed instances

# Bounding box of the instance name in the edit cell, in um
proc lay::instance_box {name} {
    select cell $name
    set old [units]
    units microns
    set found [box values]
    units $old
    select clear
    return $found
}

# Bounding box of a cell about its origin, in um, from an instance placed for
# the purpose and deleted again
proc lay::cell_box {cell} {
    place $cell lay_box_probe 0 0
    set found [instance_box lay_box_probe]
    select cell lay_box_probe
    delete
    select clear
    return $found
}

# A plain label naming the net under the point (x, y)
proc lay::net_label {name layer x y} {
    select_box $x $y $x $y
    label $name c $layer
}

# A subcell's pin {layer x1 y1 x2 y2}, in the parent's coordinates, brought out
# on its own layer from the side of inner that it lies on to the same side of
# outer, and labelled there as a port depth deep
proc lay::edge_pin {name pin inner outer depth index} {
    lassign $pin layer x1 y1 x2 y2
    lassign $inner left bottom right top
    lassign $outer outer_left outer_bottom outer_right outer_top
    set near 1e-3
    if {abs($x1 - $left) < $near} {
        set wire [list $outer_left $y1 $x2 $y2]
        set port [list $outer_left $y1 [expr {$outer_left + $depth}] $y2]
    } elseif {abs($x2 - $right) < $near} {
        set wire [list $x1 $y1 $outer_right $y2]
        set port [list [expr {$outer_right - $depth}] $y1 $outer_right $y2]
    } elseif {abs($y1 - $bottom) < $near} {
        set wire [list $x1 $outer_bottom $x2 $y2]
        set port [list $x1 $outer_bottom $x2 [expr {$outer_bottom + $depth}]]
    } elseif {abs($y2 - $top) < $near} {
        set wire [list $x1 $y1 $x2 $outer_top]
        set port [list $x1 [expr {$outer_top - $depth}] $x2 $outer_top]
    } else {
        error "pin $name at ($x1, $y1) is on no side of its cell"
    }
    rect $layer {*}$wire
    pin $name $layer {*}$port $index
}
