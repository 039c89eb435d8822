# sr_latch layout

source layout/devices.tcl

set buffer_wp 0.84
set buffer_wn 0.42
set latch_w 0.84
set output_wp 1.68
set output_wn 0.84
set length 0.15
set pitch 2.7
set track_width 0.3

# Devices from west to east. The set and reset halves are mirror images, so
# that SETN and RESETN load the StrongARM's two outputs alike, and the output
# buffer sits between them.
# name, type, width, left strip, right strip, gate
set row {
    xm12 nfet buffer_wn ring SET SETN
    xm11 pfet buffer_wp ring SET SETN
    xm14 nfet buffer_wn ring SETI SET_gate
    xm13 pfet buffer_wp ring SETI SET_gate
    xm3 nfet latch_w MIDQ Q SETI_gate
    xm4 nfet latch_w ring MIDQ QB_gate
    xm1 pfet latch_w ring Q SETI_gate
    xm2 pfet latch_w ring Q QB_gate
    xm9 pfet output_wp ring CMP QB_gate
    xm10 nfet output_wn ring CMP QB_gate
    xm6 pfet latch_w ring QB Q_gate
    xm5 pfet latch_w ring QB RESETI_gate
    xm8 nfet latch_w ring MIDQB Q_gate
    xm7 nfet latch_w MIDQB QB RESETI_gate
    xm17 pfet buffer_wp ring RESETI RESET_gate
    xm18 nfet buffer_wn ring RESETI RESET_gate
    xm15 pfet buffer_wp ring RESET RESETN
    xm16 nfet buffer_wn ring RESET RESETN
}

# Nets that share a height never overlap along the row
tracks {
    SET 2.1 RESET 2.1
    SETI 2.8 RESETI 2.8
    MIDQ 3.5 CMP 3.5 MIDQB 3.5
    Q 4.2
    QB 4.9
    SETN -1.9 RESETN -1.9
    SET_gate -2.6 RESET_gate -2.6
    SETI_gate -3.3 RESETI_gate -3.3
    QB_gate -4.0 Q_gate -4.0
    VSS -4.7
    VDD -5.4
}

# Start a fresh cell
cellname rename (UNNAMED) sr_latch
load sr_latch
units internal
drc off

# Place and wire the row
set index 0
foreach {name type width left right gate} $row {
    set x [expr {$index * $pitch}]
    device $name sky130_fd_pr__${type}_01v8 $x [set $width] $length
    wire $x [set $width] $length $left $right $gate [expr {$type eq "nfet" ? "VSS" : "VDD"}]
    set place($name) $x
    incr index
}
puts "sr_latch: placed $index devices"

# Join the n-wells of neighbouring PMOS, at the full height of each well
foreach {west east width} {xm1 xm2 latch_w xm2 xm9 output_wp xm6 xm5 latch_w} {
    set well [expr {0.5 * [set $width] + 0.92}]
    shape nwell [expr {$place($west) + 0.9}] -$well [expr {$place($east) - 0.9}] $well
}

# Join the drain and gate tracks of each fed-back net between devices
set gap [expr {$pitch / 2}]
link [expr {$place(xm11) + $gap}] SET SET_gate
link [expr {$place(xm13) + $gap}] SETI SETI_gate
link [expr {$place(xm10) + $gap}] QB QB_gate
link [expr {$place(xm6) + $gap}] Q Q_gate
link [expr {$place(xm7) + $gap}] RESETI RESETI_gate
link [expr {$place(xm18) + $gap}] RESET RESET_gate
draw_tracks $track_width 0 {}

# Tie both supply tracks across the whole row
set west [expr {-$pitch / 2}]
set east [expr {$place(xm16) + $pitch / 2}]
foreach net {VSS VDD} {
    set y $track($net)
    shape metal2 $west [expr {$y - $track_width / 2}] $east [expr {$y + $track_width / 2}]
}

# Label the ports, each input at its own end of the row
proc port_at {net x index} {
    global track track_width
    set y $track($net)
    shape metal2 [expr {$x - 0.25}] [expr {$y - $track_width / 2}] [expr {$x + 0.25}] [expr {$y + $track_width / 2}]
    pin $net metal2 $index
}
port_at SETN [expr {$place(xm12) - 0.1}] 1
port_at RESETN [expr {$place(xm16) + 0.1}] 2
port_at CMP [expr {($place(xm9) + $place(xm10)) / 2}] 3
port_at VDD $west 4
port_at VSS $west 5

finish sr_latch
quit -noprompt
