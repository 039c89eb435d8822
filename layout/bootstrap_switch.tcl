# bootstrap_switch layout

# Devices as in design/bootstrap_switch.sch: kind, W and L in um, then the
# gate, source and drain nets
set devices {
    MSW    n   3    0.15 BOOT        VIN        BUS
    MBIN   n   4    0.15 BOOT        VIN        cap_bottom
    MPGDN  n   0.42 0.15 BOOT        cap_bottom pass_gate
    MST    n   0.42 0.15 sample_late cap_bottom pass_gate
    MBGND  n   2    0.15 ground_gate VSS        cap_bottom
    MCHG   p   1    0.15 BOOT        VDD        cap_top
    MON    p   2    0.15 pass_gate   cap_top    BOOT
    MPGUP  p   1    0.15 SAMPLE      VDD        pass_gate
    MCAS   mvn 12   0.5  VDD         cascode    BOOT
    MOFF   n   4    0.15 sample_b    VSS        cascode
    MCLAMP p   0.42 0.15 sample_b    VDD        cascode
    MINVP  p   4    0.15 SAMPLE      VDD        sample_b
    MINVN  n   2    0.15 SAMPLE      VSS        sample_b
    MLATEP p   0.42 0.15 sample_b    VDD        sample_late
    MLATEN n   0.42 0.15 sample_b    VSS        sample_late
    MGNDP  p   1    0.15 sample_late VDD        ground_gate
    MGNDN  n   0.42 2    sample_late VSS        ground_gate
}

# Boot capacitor, cap_mim_m3_1 with W = L
set boot_side 27

# Widest finger, and the widths of the nets that leave the cell
set finger_max 2.0
set track_width 0.3
set wide_track 0.6
set wide_nets {BOOT BUS VIN}

# Device groups west to east in each row. Each group shares a well and a tap
# rail on the far side of its source and drain tracks.
#   name  row  rail        devices
set groups {
    pfets    top     VDD        {MPGUP MINVP MCLAMP MLATEP MGNDP}
    charge   top     cap_top    {MCHG MON}
    nfets    middle  VSS        {MINVN MOFF MLATEN MGNDN MBGND}
    cascode  middle  VSS        {MCAS}
    isolated bottom  cap_bottom {MST MPGDN MBIN MSW}
}

# Nets that run between channels, on metal3 columns west to east
set trunk_nets {VDD BOOT pass_gate SAMPLE sample_b sample_late ground_gate cascode}
set net_order {VDD VIN BUS cap_bottom pass_gate BOOT SAMPLE sample_b sample_late ground_gate cascode}
set port_nets {VIN BUS SAMPLE BOOT VDD VSS}
set port_channel {VIN bottom_source BUS bottom_source BOOT bottom_gate SAMPLE middle_gate}

# Rules used below (um)
set sd 0.29
set device_gap 0.7
set group_gap 1.6
set well_gap 1.5
set ring_outside 0.45
set ring_inside 1.05
set trunk_pitch 0.9
set trunk_width 0.4

# Paint a rectangle (Magic's internal unit is 5 nm)
proc shape {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {round($value * 200)}}]
    paint $layer
}

# Contacts and vias centred on x, y
proc mcon {x y} {
    shape locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    shape viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    shape metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {metal1 metal2} {
        shape $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

proc via2 {x y} {
    shape via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    foreach layer {metal2 metal3} {
        shape $layer [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
}

proc via3 {x y} {
    shape via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    foreach layer {metal3 metal4} {
        shape $layer [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
}

# Label a port on the last shape
proc pin {name layer index} {
    label $name c $layer
    port make $index
    port class inout
}

# Finger count and finger width of a device
proc fingers {w} {
    global finger_max
    set count [expr {int(ceil($w / $finger_max - 1e-9))}]
    return [list $count [expr {round($w / $count * 200) / 200.0}]]
}

# Horizontal extent of a device: diffusion width, and the gate contact east of it
proc device_width {name} {
    global device sd
    lassign $device($name) kind w l
    lassign [fingers $w] count
    return [expr {$count * $l + ($count + 1) * $sd}]
}

# Draw a device with its diffusion from x to x + width and y to y + finger
# width. The gate bar lies on the side given by facing (1 above, -1 below);
# the sources and drains leave on the other side. Each terminal is recorded
# as {net x y direction side}.
proc mos {name x y facing} {
    global device sd terminals
    lassign $device($name) kind w l gate source drain
    lassign [fingers $w] count finger
    set pitch [expr {$l + $sd}]
    set width [expr {$count * $l + ($count + 1) * $sd}]
    set diffusion [dict get {n ndiff p pdiff mvn mvndiff} $kind]
    set contact [dict get {n ndiffc p pdiffc mvn mvndiffc} $kind]
    set channel [dict get {n nmos p pmos mvn mvnmos} $kind]

    # Local y runs from the diffusion edge away from the gate bar
    if {$facing > 0} {
        set base $y
    } else {
        set base [expr {$y + $finger}]
    }
    set ly [list apply {{base facing value} {expr {$base + $facing * $value}}} $base $facing]

    shape $diffusion $x $y [expr {$x + $width}] [expr {$y + $finger}]

    # Source and drain columns
    for {set k 0} {$k <= $count} {incr k} {
        set cx [expr {$x + $k * $pitch + $sd / 2}]
        shape $contact [expr {$cx - 0.085}] [{*}$ly 0.06] [expr {$cx + 0.085}] [{*}$ly [expr {$finger - 0.06}]]
        shape locali [expr {$cx - 0.085}] [{*}$ly -0.02] [expr {$cx + 0.085}] [{*}$ly [expr {$finger + 0.02}]]
        shape viali [expr {$cx - 0.085}] [{*}$ly 0.06] [expr {$cx + 0.085}] [{*}$ly [expr {$finger - 0.06}]]
        shape metal1 [expr {$cx - 0.115}] [{*}$ly 0] [expr {$cx + 0.115}] [{*}$ly $finger]
        set net [expr {$k % 2 ? $drain : $source}]
        lappend terminals [list $net $cx [{*}$ly 0] [expr {-$facing}] source $name]
    }

    # Gates, joined by a poly bar with a contact over every finger
    set half_pad [expr {max(0.135, $l / 2)}]
    set first [expr {$x + $sd + $l / 2}]
    set last [expr {$x + $sd + ($count - 1) * $pitch + $l / 2}]
    for {set k 0} {$k < $count} {incr k} {
        set gx [expr {$x + $sd + $k * $pitch}]
        shape $channel $gx $y [expr {$gx + $l}] [expr {$y + $finger}]
        shape poly $gx [{*}$ly -0.13] [expr {$gx + $l}] [{*}$ly 0]
        shape poly $gx [{*}$ly $finger] [expr {$gx + $l}] [{*}$ly [expr {$finger + 0.17}]]
        set gcx [expr {$gx + $l / 2}]
        shape polycont [expr {$gcx - 0.085}] [{*}$ly [expr {$finger + 0.25}]] [expr {$gcx + 0.085}] [{*}$ly [expr {$finger + 0.42}]]
    }
    shape poly [expr {$first - $half_pad}] [{*}$ly [expr {$finger + 0.17}]] [expr {$last + $half_pad}] [{*}$ly [expr {$finger + 0.5}]]

    # Gate strap on local interconnect to a contact east of the diffusion
    set stub [expr {$x + $width + 0.3}]
    shape locali [expr {$first - 0.165}] [{*}$ly [expr {$finger + 0.25}]] [expr {$stub + 0.085}] [{*}$ly [expr {$finger + 0.42}]]
    shape viali [expr {$stub - 0.085}] [{*}$ly [expr {$finger + 0.25}]] [expr {$stub + 0.085}] [{*}$ly [expr {$finger + 0.42}]]
    shape metal1 [expr {$stub - 0.115}] [{*}$ly [expr {$finger + 0.19}]] [expr {$stub + 0.115}] [{*}$ly [expr {$finger + 0.48}]]
    lappend terminals [list $gate $stub [{*}$ly [expr {$finger + 0.19}]] $facing gate $name]
}

# Tap strip of a rail: diffusion, contacts, local interconnect and metal1
proc tap_strip {kind x0 x1 y} {
    set diffusion [dict get {p psubdiff n nsubdiff mvp mvpsubdiff} $kind]
    set contact [dict get {p psubdiffcont n nsubdiffcont mvp mvpsubdiffcont} $kind]
    shape $diffusion $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    shape $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    shape locali [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    shape viali [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    shape metal1 [expr {$x0 + 0.06}] [expr {$y - 0.24}] [expr {$x1 - 0.06}] [expr {$y + 0.24}]
}

# Start a fresh cell
cellname rename (UNNAMED) bootstrap_switch
load bootstrap_switch
units internal
drc off

# Read the sizes as reals, because Tcl divides integers to an integer
foreach {name kind w l gate source drain} $devices {
    set device($name) [list $kind [expr {double($w)}] [expr {double($l)}] $gate $source $drain]
}
foreach {group row rail members} $groups {
    set group_row($group) $row
    set group_rail($group) $rail
    set group_members($group) $members
}

# Channels: the gate and source-drain tracks of each row
set row_facing {top -1 middle 1 bottom 1}
proc channel_of {row side} {
    return "${row}_$side"
}
foreach {group row rail members} $groups {
    foreach name $members {
        lassign $device($name) kind w l gate source drain
        lappend channel_nets([channel_of $row gate]) $gate
        foreach net [list $source $drain] {
            if {$net ne $rail} {
                lappend channel_nets([channel_of $row source]) $net
            }
        }
    }
}
foreach channel [array names channel_nets] {
    set ordered {}
    foreach net $net_order {
        if {$net in $channel_nets($channel)} {lappend ordered $net}
    }
    set channel_nets($channel) $ordered
}

# Lay the tracks of a channel upward from y and return the far edge
proc lay_tracks {channel y} {
    global channel_nets track_y track_width wide_track wide_nets
    set edge $y
    foreach net $channel_nets($channel) {
        set width [expr {$net in $wide_nets ? $wide_track : $track_width}]
        set track_y($channel,$net) [expr {$edge + $width / 2}]
        set edge [expr {$edge + $width + 0.32}]
    }
    return $edge
}

proc widest {members} {
    global device
    set widest 0
    foreach name $members {
        lassign [fingers [lindex $device($name) 1]] count finger
        set widest [expr {max($widest, $finger)}]
    }
    return $widest
}

# Rows bottom to top: the isolated p-well, the n-channel row with the
# cascode, and the p-channel row
set isolated_inner_bottom [expr {$ring_outside + $ring_inside}]
set rail_y(isolated) [expr {$isolated_inner_bottom + 0.4}]
set edge [lay_tracks bottom_source [expr {$rail_y(isolated) + 0.56}]]
set row_y(bottom) [expr {$edge + 0.1}]
set edge [expr {$row_y(bottom) + [widest $group_members(isolated)] + 0.5}]
set edge [lay_tracks bottom_gate [expr {$edge + 0.25}]]
set isolated_inner_top [expr {$edge + 0.1}]
set ring_top [expr {$isolated_inner_top + $ring_inside + $ring_outside}]

set rail_y(nfets) [expr {$ring_top + 0.5}]
set rail_y(cascode) $rail_y(nfets)
set edge [lay_tracks middle_source [expr {$rail_y(nfets) + 0.56}]]
set row_y(middle) [expr {$edge + 0.1}]
set edge [expr {$row_y(middle) + [widest [concat $group_members(nfets) $group_members(cascode)]] + 0.5}]
set edge [lay_tracks middle_gate [expr {$edge + 0.25}]]
set edge [lay_tracks top_gate [expr {$edge + 0.3}]]
set top_widest [widest [concat $group_members(pfets) $group_members(charge)]]
set row_y(top) [expr {$edge + 0.25 + 0.5 + $top_widest}]
set edge [lay_tracks top_source [expr {$row_y(top) + 0.1}]]
set rail_y(pfets) [expr {$edge + 0.3}]
set rail_y(charge) $rail_y(pfets)
set cell_top [expr {$rail_y(pfets) + 0.6}]

# Boot capacitor at the west edge, bottom plate widened to the east to take
# the cap_bottom connections
set capacitor_x0 0.14
set capacitor_x1 [expr {$capacitor_x0 + $boot_side}]
set capacitor_y0 [expr {max(0.14, ($cell_top - $boot_side) / 2)}]
set capacitor_y1 [expr {$capacitor_y0 + $boot_side}]
set plate_east [expr {$capacitor_x1 + 1.0}]
set bottom_x [expr {$capacitor_x1 + 0.6}]
shape metal3 0 [expr {$capacitor_y0 - 0.14}] $capacitor_x1 [expr {$capacitor_y1 + 0.14}]
shape metal3 $capacitor_x1 0 $plate_east $cell_top
shape mimcap $capacitor_x0 $capacitor_y0 $capacitor_x1 $capacitor_y1
shape mimcc [expr {$capacitor_x0 + 0.2}] [expr {$capacitor_y0 + 0.2}] [expr {$capacitor_x1 - 0.2}] [expr {$capacitor_y1 - 0.2}]
shape metal4 [expr {$capacitor_x0 + 0.195}] [expr {$capacitor_y0 + 0.195}] [expr {$capacitor_x1 - 0.195}] [expr {$capacitor_y1 - 0.195}]
puts [format "bootstrap_switch: boot capacitor %.2f x %.2f um" $boot_side $boot_side]

# Trunk columns, 1.34 um clear of the capacitor (capm.11)
set trunk_x0 [expr {$capacitor_x1 + 1.34 + 0.3 + $trunk_width / 2}]
set index 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {$trunk_x0 + $index * $trunk_pitch}]
    incr index
}
set trunk_x(cap_bottom) $bottom_x
set devices_x0 [expr {$trunk_x0 + ($index - 1) * $trunk_pitch + 1.2}]

# Place the devices of each group west to east
proc place_group {group x} {
    global group_members group_row row_y row_facing device device_gap
    set row $group_row($group)
    set facing [dict get $row_facing $row]
    set start $x
    foreach name $group_members($group) {
        lassign [fingers [lindex $device($name) 1]] count finger
        if {$facing > 0} {
            set y $row_y($row)
        } else {
            set y [expr {$row_y($row) - $finger}]
        }
        mos $name $x $y $facing
        set x [expr {$x + [device_width $name] + 0.3 + $device_gap}]
    }
    return [list $start [expr {$x - $device_gap}]]
}

set terminals {}
set extent(pfets) [place_group pfets [expr {$devices_x0 + 0.4}]]
set extent(charge) [place_group charge [expr {[lindex $extent(pfets) 1] + $well_gap + 0.8}]]
set extent(nfets) [place_group nfets $devices_x0]
set extent(cascode) [place_group cascode [expr {[lindex $extent(nfets) 1] + $group_gap + 0.8}]]
set east_edge [expr {max([lindex $extent(charge) 1], [lindex $extent(cascode) 1]) + 0.6}]

# Isolated p-well: its devices sit at the east edge, so that BOOT and BUS
# leave the cell short
set isolated_width 0
foreach name $group_members(isolated) {
    set isolated_width [expr {$isolated_width + [device_width $name] + 0.3 + $device_gap}]
}
set isolated_inner_x1 [expr {$east_edge - $ring_outside - $ring_inside}]
set isolated_inner_x0 [expr {$isolated_inner_x1 - $isolated_width - 0.5}]
set extent(isolated) [place_group isolated [expr {$isolated_inner_x0 + 0.5}]]
puts "bootstrap_switch: [expr {[llength $devices] / 7}] devices in [llength [array names group_row]] groups"

# Deep n-well under the isolated p-well, ringed by n-well and an n-tap on VDD
set deep_x0 [expr {$isolated_inner_x0 - $ring_inside}]
set deep_x1 [expr {$isolated_inner_x1 + $ring_inside}]
set deep_y0 $ring_outside
set deep_y1 [expr {$isolated_inner_top + $ring_inside}]
shape dnwell $deep_x0 $deep_y0 $deep_x1 $deep_y1
set outer [list [expr {$deep_x0 - $ring_outside}] 0 [expr {$deep_x1 + $ring_outside}] $ring_top]
lassign $outer ox0 oy0 ox1 oy1
shape nwell $ox0 $oy0 $ox1 [expr {$isolated_inner_bottom}]
shape nwell $ox0 $isolated_inner_top $ox1 $oy1
shape nwell $ox0 $oy0 $isolated_inner_x0 $oy1
shape nwell $isolated_inner_x1 $oy0 $ox1 $oy1
shape pwell $isolated_inner_x0 $isolated_inner_bottom $isolated_inner_x1 $isolated_inner_top
set ring_middle 0.3
set tap_lines [list [expr {$deep_y0 + $ring_middle}] [expr {$deep_y1 - $ring_middle}]]
set tap_columns [list [expr {$deep_x0 + $ring_middle}] [expr {$deep_x1 - $ring_middle}]]
foreach y $tap_lines {
    tap_strip n [expr {[lindex $tap_columns 0] - 0.205}] [expr {[lindex $tap_columns 1] + 0.205}] $y
}
foreach x $tap_columns {
    foreach layer {nsubdiff locali} {
        shape $layer [expr {$x - 0.205}] [lindex $tap_lines 0] [expr {$x + 0.205}] [lindex $tap_lines 1]
    }
    shape nsubdiffcont [expr {$x - 0.085}] [expr {[lindex $tap_lines 0] + 0.3}] [expr {$x + 0.085}] [expr {[lindex $tap_lines 1] - 0.3}]
}

# Metal1 on the north side of the ring only, so that the cap_bottom rail
# can leave the well to the west over the local interconnect
set ring_north [lindex $tap_lines 1]
shape metal1 $trunk_x(VDD) [expr {$ring_north - 0.24}] [expr {$deep_x1}] [expr {$ring_north + 0.24}]
via1 $trunk_x(VDD) $ring_north
via2 $trunk_x(VDD) $ring_north
lappend trunk_points(VDD) $ring_north

# Tap rails of the groups
tap_strip p [expr {$isolated_inner_x0 + 0.2}] [expr {$isolated_inner_x1 - 0.2}] $rail_y(isolated)
set rail_west(isolated) $bottom_x

lassign $extent(nfets) x0 x1
tap_strip p [expr {$x0 - 0.2}] [expr {$x1 + 0.2}] $rail_y(nfets)
set rail_west(nfets) [expr {$devices_x0 - 0.3}]

# The cascode's thick-oxide tap sits in a column west of its diffusion
lassign $extent(cascode) x0 x1
set tap_x [expr {$x0 - 0.4 - 0.205}]
lassign [fingers [lindex $device(MCAS) 1]] count finger
foreach layer {mvpsubdiff locali} {
    shape $layer [expr {$tap_x - 0.205}] $row_y(middle) [expr {$tap_x + 0.205}] [expr {$row_y(middle) + $finger}]
}
shape mvpsubdiffcont [expr {$tap_x - 0.085}] [expr {$row_y(middle) + 0.12}] [expr {$tap_x + 0.085}] [expr {$row_y(middle) + $finger - 0.12}]
shape viali [expr {$tap_x - 0.085}] [expr {$row_y(middle) + 0.12}] [expr {$tap_x + 0.085}] [expr {$row_y(middle) + $finger - 0.12}]
shape metal1 [expr {$tap_x - 0.145}] [expr {$rail_y(nfets)}] [expr {$tap_x + 0.145}] [expr {$row_y(middle) + $finger}]
set rail_west(cascode) $rail_west(nfets)

# N-wells of the p-channel groups: VDD, and cap_top for MCHG and MON
foreach group {pfets charge} {
    lassign $extent($group) x0 x1
    set well_x0 [expr {$x0 - 0.5}]
    set well_x1 [expr {$x1 + 0.3}]
    set well_y0 [expr {$row_y(top) - $top_widest - 0.3}]
    shape nwell $well_x0 $well_y0 $well_x1 $cell_top
    tap_strip n [expr {$well_x0 + 0.3}] [expr {$well_x1 - 0.3}] $rail_y($group)
    set well($group) [list $well_x0 $well_x1]
}
set rail_west(pfets) $trunk_x(VDD)
set rail_west(charge) [lindex $well(charge) 0]

# Rails on metal1, run west to their trunk
foreach group {isolated nfets cascode pfets charge} {
    lassign $extent($group) x0 x1
    set y $rail_y($group)
    set east [expr {$x1 + 0.2}]
    if {$group eq "charge"} {set east [expr {[lindex $well(charge) 1] - 0.3}]}
    if {$group eq "isolated"} {set east [expr {$isolated_inner_x1 - 0.2}]}
    shape metal1 [expr {$rail_west($group) - 0.16}] [expr {$y - 0.24}] $east [expr {$y + 0.24}]
}
foreach group {isolated pfets} net {cap_bottom VDD} {
    via1 $rail_west($group) $rail_y($group)
    via2 $rail_west($group) $rail_y($group)
    lappend trunk_points($net) $rail_y($group)
}

# Stubs from every terminal to its track or rail, and the tracks
foreach terminal $terminals {
    lassign $terminal net x y direction side name
    set group ""
    foreach candidate [array names group_members] {
        if {$name in $group_members($candidate)} {set group $candidate}
    }
    set row $group_row($group)
    set half 0.115
    if {$side eq "source" && $net eq $group_rail($group)} {
        shape metal1 [expr {$x - $half}] $y [expr {$x + $half}] $rail_y($group)
        continue
    }
    set channel [channel_of $row $side]
    set ty $track_y($channel,$net)
    shape metal1 [expr {$x - $half}] $y [expr {$x + $half}] $ty
    via1 $x $ty
    lappend track_points($channel,$net) $x
}

foreach key [array names track_points] {
    lassign [split $key ,] channel net
    set ty $track_y($channel,$net)
    set xs $track_points($key)
    set west [tcl::mathfunc::min {*}$xs]
    set east [tcl::mathfunc::max {*}$xs]
    if {[info exists trunk_x($net)]} {
        set west [expr {min($west, $trunk_x($net))}]
        via2 $trunk_x($net) $ty
        lappend trunk_points($net) $ty
    }
    set port_edge 0
    if {[dict exists $port_channel $net] && [dict get $port_channel $net] eq $channel} {
        set east $east_edge
        set port_edge 1
    }
    set width [expr {$net in $wide_nets ? $wide_track : $track_width}]
    shape metal2 [expr {$west - 0.16}] [expr {$ty - $width / 2}] [expr {$east + ($port_edge ? 0 : 0.16)}] [expr {$ty + $width / 2}]
    set track_end($channel,$net) [list $east $ty $width]
}

# Trunks on metal3
foreach net [array names trunk_points] {
    set ys $trunk_points($net)
    if {[llength $ys] < 2} continue
    set x $trunk_x($net)
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.19}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
    shape metal3 [expr {$x - $trunk_width / 2}] $low [expr {$x + $trunk_width / 2}] $high
    if {$net ni $port_nets} {
        label $net c metal3
    }
}

# cap_top: the capacitor's metal4 runs to the n-tap rail of MCHG and MON
set stack_x [expr {[lindex $well(charge) 1] - 0.6}]
set top_y $rail_y(charge)
via1 $stack_x $top_y
via2 $stack_x $top_y
via3 $stack_x $top_y
shape metal3 [expr {$stack_x - 0.3}] [expr {$top_y - 0.3}] [expr {$stack_x + 0.3}] [expr {$top_y + 0.3}]
shape metal4 [expr {$capacitor_x1 - 2.0}] [expr {$capacitor_y1 - 2.0}] [expr {$capacitor_x1 - 0.195}] [expr {$top_y + 0.3}]
shape metal4 [expr {$capacitor_x1 - 2.0}] [expr {$top_y - 0.3}] [expr {$stack_x + 0.19}] [expr {$top_y + 0.3}]
label cap_top c metal4
shape metal3 [expr {$capacitor_x1 + 0.2}] [expr {$capacitor_y0}] $plate_east [expr {$capacitor_y0 + 1}]
label cap_bottom c metal3

# Ports: VIN, BUS, BOOT and SAMPLE at the east edge, VDD and VSS on their rails
set index 1
foreach net $port_nets {
    if {$net in {VDD VSS}} {
        set group [expr {$net eq "VDD" ? "pfets" : "nfets"}]
        lassign $extent($group) x0 x1
        set y $rail_y($group)
        shape metal1 [expr {$x1 - 0.4}] [expr {$y - 0.24}] [expr {$x1}] [expr {$y + 0.24}]
        pin $net metal1 $index
    } else {
        lassign $track_end([dict get $port_channel $net],$net) east ty width
        shape metal2 [expr {$east - 0.4}] [expr {$ty - $width / 2}] $east [expr {$ty + $width / 2}]
        pin $net metal2 $index
    }
    incr index
}
puts [format "bootstrap_switch: cell %.2f x %.2f um" $east_edge $cell_top]

# Check and write the cell
drc style drc(full)
drc on
select top cell
drc check
drc catchup
puts "bootstrap_switch: [drc list count total] Magic DRC errors"
foreach {why boxes} [drc listall why] {
    foreach area $boxes {
        puts "bootstrap_switch: DRC $why at [lmap value $area {format %.3f [expr {$value / 200.0}]}]"
    }
}
file mkdir build/layout
gds write build/layout/bootstrap_switch.gds
puts "bootstrap_switch: wrote build/layout/bootstrap_switch.gds"
quit -noprompt
