# top_switch layout

# Sizes are in um. Devices are the PDK's generated cells, each in its own
# guard ring, with the gate contacted below the channel only so that source
# and drain can leave upwards on metal1.
set switch_w 1
set switch_l 0.5
set inverter_wn 0.42
set inverter_wp 0.42
set inverter_l 0.15

# Device centres and metal2 tracks
set x_inverter_n 0
set x_switch_n 3.0
set x_switch_p 6.6
set x_inverter_p 9.4
set track_width 0.3
set tracks_above {TOP 2.1 VCM 2.8 topen_b 3.5}
set tracks_below {TOPEN -1.9 topen_b_gate -2.6 VSS -3.3 VDD -4.0}
set west -1.8
set east 11.4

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

# Place a generated device with its origin at x, y
proc device {name type x y w l} {
    set before [cellname list children top_switch]
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l nf 1 guard 1 viagl 100 topc 0 full_metal 1
    set child [lindex [lmap cell [cellname list children top_switch] {
        expr {$cell in $before ? [continue] : $cell}}] 0]
    select cell $name
    delete
    box values [expr {round($x * 200)}] [expr {round($y * 200)}] [expr {round($x * 200)}] [expr {round($y * 200)}]
    getcell $child child 0 0
    identify $name
    select clear
}

# Drop a via1 at x on a track, with its metal1 run past it north and south
proc via1_at {x y} {
    shape metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Run a metal1 riser from a device terminal to a metal2 track
proc riser {x from net} {
    global track reach
    set to $track($net)
    shape metal1 [expr {$x - 0.115}] [expr {min($from, $to)}] [expr {$x + 0.115}] [expr {max($from, $to)}]
    via1_at $x $to
    lappend reach($net) $x
}

# Start a fresh cell
cellname rename (UNNAMED) top_switch
load top_switch
units internal
drc off

# Place the switch pair and the TOPEN inverter
device xmn_inv sky130_fd_pr__nfet_01v8 $x_inverter_n 0 $inverter_wn $inverter_l
device xmn sky130_fd_pr__nfet_01v8_lvt $x_switch_n 0 $switch_w $switch_l
device xmp sky130_fd_pr__pfet_01v8_lvt $x_switch_p 0 $switch_w $switch_l
device xmp_inv sky130_fd_pr__pfet_01v8 $x_inverter_p 0 $inverter_wp $inverter_l
puts "top_switch: placed 4 devices"

# Name the tracks; each is drawn later across the vias that it collects
array set track {}
array set reach {}
foreach {name y} [concat $tracks_above $tracks_below] {
    set track($name) $y
    set reach($name) {}
}

# Join the two p-wells' n-wells so they keep no gap between them
shape nwell [expr {$x_switch_p + 1.0}] -1.2 [expr {$x_inverter_p - 0.9}] 1.2

# Wire each device: left and right diffusion strips up, gate down, ring down
proc wire {x l left right gate body} {
    global track
    set strip [expr {$l / 2 + 0.145}]
    set ring [expr {$l / 2 + 0.715}]
    foreach {side net} [list -1 $left 1 $right] {
        set sx [expr {$x + $side * $strip}]
        if {$net eq "ring"} {
            # Tie the strip to the guard ring across the top of the diffusion
            shape metal1 [expr {$x - $ring - 0.115}] 0.75 [expr {$sx + 0.115}] 0.95
            shape metal1 [expr {$sx - 0.115}] 0 [expr {$sx + 0.115}] 0.95
        } else {
            riser $sx 0.1 $net
        }
    }
    riser $x -0.4 $gate
    riser [expr {$x - $ring}] 0 $body
}
wire $x_inverter_n $inverter_l ring topen_b TOPEN VSS
wire $x_switch_n $switch_l VCM TOP TOPEN VSS
wire $x_switch_p $switch_l VCM TOP topen_b_gate VDD
wire $x_inverter_p $inverter_l ring topen_b TOPEN VDD

# Join both parts of topen_b east of the devices
set link_x [expr {$east - 0.4}]
riser $link_x $track(topen_b) topen_b_gate
via1_at $link_x $track(topen_b)
lappend reach(topen_b) $link_x

# Draw each track across its vias, the ports from the west edge
foreach name [array names track] {
    set y $track($name)
    set start [expr {$name in {TOP VCM TOPEN VDD VSS} ? $west : [tcl::mathfunc::min {*}$reach($name)] - 0.3}]
    set end [expr {[tcl::mathfunc::max {*}$reach($name)] + 0.3}]
    shape metal2 $start [expr {$y - $track_width / 2}] $end [expr {$y + $track_width / 2}]
}

# Label the ports at the west edge
set index 0
foreach name {TOP VCM TOPEN VDD VSS} {
    set y $track($name)
    shape metal2 $west [expr {$y - $track_width / 2}] [expr {$west + 0.5}] [expr {$y + $track_width / 2}]
    pin $name metal2 [incr index]
}
set y $track(topen_b)
shape metal2 [expr {$link_x - 0.13}] [expr {$y - $track_width / 2}] [expr {$link_x + 0.13}] [expr {$y + $track_width / 2}]
label topen_b c metal2

# Check and write the cell
drc style drc(full)
drc on
select top cell
drc check
drc catchup
puts "top_switch: [drc list count total] Magic DRC errors"
file mkdir build/layout
gds write build/layout/top_switch.gds
puts "top_switch: wrote build/layout/top_switch.gds"
quit -noprompt
