# Device rows for the leaf layouts

# A leaf drawn with these procedures is one row of generated devices, each in
# its own guard ring and centred on y = 0, with horizontal metal2 tracks above
# and below. The gate is contacted below the channel only, so that source and
# drain leave upwards on metal1. Sizes are in um.

# Paint a rectangle (Magic's internal unit is 5 nm)
proc shape {layer x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {round($value * 200)}}]
    paint $layer
}

# Label a port on the last shape
proc pin {name layer index} {
    label $name c $layer
    port make $index
    port class inout
}

# Name the tracks, as pairs of net and height
proc tracks {list} {
    global track reach
    foreach {net y} $list {
        set track($net) $y
        set reach($net) {}
    }
}

# Place a generated device with its origin at x
# Generated cells are placed again by their origin, because gencell puts a
# device's corner, not its centre, on the box.
proc device {name type x w l {nf 1}} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l nf $nf guard 1 viagl 100 topc 0 full_metal 1
    select cell $name
    set child [lindex [what -list] 2 0 1]
    delete
    set origin [expr {round($x * 200)}]
    box values $origin 0 $origin 0
    getcell $child child 0 0
    identify $name
    select clear
}

# Drop a via1, with its metal1 run past it north and south
proc via1_at {x y} {
    shape metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Run a metal1 riser from a height to a net's track
proc riser {x from net} {
    global track reach
    set to $track($net)
    shape metal1 [expr {$x - 0.115}] [expr {min($from, $to)}] [expr {$x + 0.115}] [expr {max($from, $to)}]
    via1_at $x $to
    lappend reach($net) $x
}

# Wire a device of one finger: diffusion strips up, gate down, guard ring down
# A strip named ring is tied to the guard ring across the top of the diffusion.
proc wire {x w l left right gate body} {
    set strip [expr {0.5 * $l + 0.145}]
    set ring [expr {0.5 * $l + 0.715}]
    foreach {side net} [list -1 $left 1 $right] {
        set sx [expr {$x + $side * $strip}]
        if {$net eq "ring"} {
            shape metal1 [expr {$x - $ring - 0.115}] 0.75 [expr {$sx + 0.115}] 0.95
            shape metal1 [expr {$sx - 0.115}] 0 [expr {$sx + 0.115}] 0.95
        } else {
            riser $sx 0.1 $net
        }
    }
    riser $x [expr {-0.5 * $w - 0.03}] $gate
    riser [expr {$x - $ring}] 0 $body
}

# Join two tracks of one net with a metal1 riser at x
proc link {x from to} {
    global track reach
    via1_at $x $track($from)
    lappend reach($from) $x
    riser $x $track($from) $to
}

# Draw every track across its vias, and the ports' tracks on to the west edge
proc draw_tracks {width west ports} {
    global track reach
    foreach net [array names track] {
        if {$reach($net) eq {}} continue
        set y $track($net)
        set start [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
        set end [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
        if {$net in $ports} {
            set start [expr {min($start, $west)}]
        }
        shape metal2 $start [expr {$y - $width / 2}] $end [expr {$y + $width / 2}]
    }
}

# Label each port at the west end of its track
proc label_ports {width west ports} {
    global track
    set index 0
    foreach net $ports {
        set y $track($net)
        shape metal2 $west [expr {$y - $width / 2}] [expr {$west + 0.5}] [expr {$y + $width / 2}]
        pin $net metal2 [incr index]
    }
}

# Write the GDS, then run Magic's full DRC
# The GDS goes out first because after a DRC check Magic writes a high-ohmic
# poly resistor without its RPM implant, which reads back as generic poly.
proc finish {cell} {
    file mkdir build/layout
    gds write build/layout/$cell.gds
    puts "$cell: wrote build/layout/$cell.gds"
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    puts "$cell: [drc list count total] Magic DRC errors"
}
