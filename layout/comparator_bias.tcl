# comparator_bias layout

source layout/devices.tcl

set switch_w 1
set inverter_w 0.42
set hold_w 0.42
set diode_w 1
set diode_l 4
set short_l 0.15

# The reference resistor is drawn as segments in series, alternately joined
# at their north and south heads, so their number must be even.
set resistor_length 1800
set segments 48
set segment_pitch 0.83

set x_inverter_n 0
set x_hold 2.6
set x_diode 7.0
set x_inverter_p 11.6
set x_switch 14.4
set track_width 0.3
set west -1.8
set ports {EN NBIAS VDD VSS}

# Start a fresh cell
cellname rename (UNNAMED) comparator_bias
load comparator_bias
units internal
drc off

# Place the enable inverter, the supply switch, the reference diode and the hold-off device
device xm2 sky130_fd_pr__nfet_01v8 $x_inverter_n $inverter_w $short_l
device xm5 sky130_fd_pr__nfet_01v8 $x_hold $hold_w $short_l
device xm4 sky130_fd_pr__nfet_01v8 $x_diode $diode_w $diode_l
device xm1 sky130_fd_pr__pfet_01v8 $x_inverter_p $inverter_w $short_l
device xm3 sky130_fd_pr__pfet_01v8 $x_switch $switch_w $short_l
shape nwell [expr {$x_inverter_p + 0.9}] -1.2 [expr {$x_switch - 0.9}] 1.2
puts "comparator_bias: placed 5 devices"

# Wire the devices to the tracks
tracks {ENB 2.1 NBIAS 2.8 RTOP 3.5 EN -1.9 ENB_gate -2.6 NBIAS_gate -3.3 VSS -4.0 VDD -4.7}
wire $x_inverter_n $inverter_w $short_l ring ENB EN VSS
wire $x_hold $hold_w $short_l ring NBIAS ENB_gate VSS
wire $x_diode $diode_w $diode_l ring NBIAS NBIAS_gate VSS
wire $x_inverter_p $inverter_w $short_l ring ENB EN VDD
wire $x_switch $switch_w $short_l ring RTOP ENB_gate VDD
link [expr {$x_switch + 1.6}] ENB ENB_gate
link [expr {$x_switch + 2.2}] NBIAS NBIAS_gate

# Place the reference resistor north of the row, centred over it
set segment_length [expr {double($resistor_length) / $segments}]
set half_height [expr {$segment_length / 2}]
set x_resistor [expr {($x_inverter_n + $x_switch) / 2}]
set y_resistor [expr {$half_height + 7.0}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xr1 l $segment_length nx $segments guard 1 viagl 100 full_metal 1
select cell xr1
set child [lindex [what -list] 2 0 1]
delete
box values [expr {round($x_resistor * 200)}] [expr {round($y_resistor * 200)}] [expr {round($x_resistor * 200)}] [expr {round($y_resistor * 200)}]
getcell $child child 0 0
identify xr1
select clear
puts "comparator_bias: reference resistor of $segments segments, [format %.2f $segment_length] um each"

# Join the segments in series at their heads
set first [expr {$x_resistor - ($segments - 1) / 2.0 * $segment_pitch}]
set head_north [expr {$y_resistor + $half_height + 1.75}]
set head_south [expr {$y_resistor - $half_height - 1.75}]
for {set i 0} {$i < $segments - 1} {incr i} {
    set x [expr {$first + $i * $segment_pitch}]
    set y [expr {$i % 2 ? $head_south : $head_north}]
    shape metal1 [expr {$x - 0.125}] [expr {$y - 0.15}] [expr {$x + $segment_pitch + 0.125}] [expr {$y + 0.15}]
}

# Take both ends of the string and its guard ring down to the tracks
riser $first $head_south NBIAS
riser [expr {$first + ($segments - 1) * $segment_pitch}] $head_south RTOP
riser [expr {$first - 0.74}] $y_resistor VSS

draw_tracks $track_width $west $ports
label_ports $track_width $west $ports

finish comparator_bias
quit -noprompt
