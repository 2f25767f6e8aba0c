# Bounding boxes of single devices from the kit's generator, for the sizer's footprints.
# Reads lines "group model w l nf" from the file in FOOTPRINT_DEVICES and prints "box group x1 y1 x2 y2".

set here [file dirname [file normalize [info script]]]
source [file join $here procs.tcl]

proc measure {path} {
    load footprints -silent
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 5} {
            error "footprints: cannot read the device line '$line'"
        }
        lassign $line group model w l nf
        set cell [lay::device $model w [expr {double($w) / $nf}] l $l nf $nf m 1 guard 0]
        # the checkpaint layer is the generator's halo for DRC, not drawn geometry
        set drawn {}
        dict for {layer rects} [lay::shapes $cell] {
            if {$layer ne "checkpaint"} {
                lappend drawn {*}$rects
            }
        }
        puts "box $group [lay::bounds $drawn]"
    }
}

if {[catch {measure $env(FOOTPRINT_DEVICES)} message]} {
    puts stderr "footprints: $message"
    exit 1
}
quit -noprompt
