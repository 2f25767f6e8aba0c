# Small fc_ota_sense drawn with the kit's generators and extracted by Magic:
# four xhigh_po segments and a MIM capacitor, the segments inside a p+ ring on
# VSS. Writes fc_ota_sense.gds and flat/fc_ota_sense.ext here.

source [file join [file dirname [info script]] .. .. .. layout procs.tcl]

load fc_ota_sense -silent
snap internal

set segment [lay::device sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l 4 nx 1 guard 0]
foreach index {0 1 2 3} {
    lay::place $segment r$index [expr {$index * 0.56}] 0
}

# A fifth segment outside the ring when the test asks for one
if {[info exists ::env(SENSE_SEGMENT_OUTSIDE)]} {
    lay::place $segment r4 5.0 0
}

set capacitor [lay::device sky130_fd_pr__cap_mim_m3_1 w 4 l 4]
lay::place $capacitor c0 8 0

lay::tap_ring -1.5 -5.5 3.2 5.5 0.5 mvptap mvpsc

lay::rect li 0.8 5.0 1.0 5.5
label VSS c li
port make 1

lay::write_out fc_ota_sense
quit -noprompt
