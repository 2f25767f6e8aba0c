# Small fc_ota_pair drawn and extracted by Magic: one row D A B B A D inside an
# n+ ring on TAIL and a p+ ring on VSS. Writes fc_ota_pair.gds and .ext here.

proc paint_box {type x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $type
}

proc paint_ring {type x0 y0 x1 y1 width} {
    paint_box $type $x0 $y0 $x1 [expr {$y0 + $width}]
    paint_box $type $x0 [expr {$y1 - $width}] $x1 $y1
    paint_box $type $x0 $y0 [expr {$x0 + $width}] $y1
    paint_box $type [expr {$x1 - $width}] $y0 $x1 $y1
}

proc paint_contact {type x y} {
    paint_box $type $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}

load fc_ota_pair -silent
snap internal

# Fingers, L 0.5 and W 2, with gate contacts on top for A and D, below for B
set pitch 2.5
set kinds {D A B B A D}
for {set index 0} {$index < 6} {incr index} {
    set x [expr {$index * $pitch}]
    set kind [lindex $kinds $index]
    paint_box mvpdiff $x 0 [expr {$x + 1.7}] 2
    paint_box poly [expr {$x + 0.6}] -0.8 [expr {$x + 1.1}] 2.8
    paint_contact mvpdc [expr {$x + 0.2}] 0.9
    paint_contact mvpdc [expr {$x + 1.33}] 0.9
    paint_box locali [expr {$x + 0.15}] 0.5 [expr {$x + 0.42}] 1.5
    paint_box locali [expr {$x + 1.28}] 0.5 [expr {$x + 1.55}] 1.5
    if {$kind == "B"} {
        paint_box poly [expr {$x + 0.55}] -1.3 [expr {$x + 1.15}] -0.8
        paint_contact pc [expr {$x + 0.765}] -1.135
        paint_box locali [expr {$x + 0.6}] -1.6 [expr {$x + 1.1}] -0.9
    } else {
        paint_box poly [expr {$x + 0.55}] 2.8 [expr {$x + 1.15}] 3.3
        paint_contact pc [expr {$x + 0.765}] 2.965
        paint_box locali [expr {$x + 0.6}] 2.9 [expr {$x + 1.1}] 3.6
    }
}

# Gate straps
paint_box locali 3.1 3.3 11.1 3.6
paint_box locali 5.6 -1.6 8.6 -1.3

# Dummy source, drain and gate up to the TAIL strap
foreach x {0 12.5} {
    paint_box locali [expr {$x + 0.15}] 1.5 [expr {$x + 0.42}] 4.2
    paint_box locali [expr {$x + 1.28}] 1.5 [expr {$x + 1.55}] 4.2
    paint_box locali [expr {$x + 0.6}] 3.3 [expr {$x + 1.1}] 4.2
}
paint_box locali -1.2 3.9 15.4 4.2

# Well and rings
paint_box nwell -2.0 -3.5 16.2 6.0
paint_ring mvntap -1.2 -2.7 15.4 5.2 0.5
paint_ring locali -1.2 -2.7 15.4 5.2 0.5
foreach x {-1.0 3.0 7.0 11.0 15.0} {
    paint_contact mvnsc $x 4.85
    paint_contact mvnsc $x -2.55
}
paint_ring mvptap -3.5 -5.0 17.7 7.5 0.5
paint_ring locali -3.5 -5.0 17.7 7.5 0.5
foreach x {-3.0 1.0 5.0 9.0 13.0 17.0} {
    paint_contact mvpsc $x 7.15
    paint_contact mvpsc $x -4.85
}

# Labels
box 0um 5.0um 0um 5.0um
label TAIL
box 4um 3.4um 4um 3.4um
label INP
box 6um -1.5um 6um -1.5um
label INN
box -3.3um 0um -3.3um 0um
label VSS
port make

select top cell
save fc_ota_pair
extract all
gds write fc_ota_pair.gds
quit -noprompt
