# top_switch layout

source layout/devices.tcl

set switch_w 1
set switch_l 0.5
set inverter_wn 0.42
set inverter_wp 0.42
set inverter_l 0.15

set x_inverter_n 0
set x_switch_n 3.0
set x_switch_p 6.6
set x_inverter_p 9.4
set track_width 0.3
set west -1.8
set ports {TOP VCM TOPEN VDD VSS}

# Start a fresh cell
cellname rename (UNNAMED) top_switch
load top_switch
units internal
drc off

# Place the switch pair and the TOPEN inverter
device xmn_inv sky130_fd_pr__nfet_01v8 $x_inverter_n $inverter_wn $inverter_l
device xmn sky130_fd_pr__nfet_01v8_lvt $x_switch_n $switch_w $switch_l
device xmp sky130_fd_pr__pfet_01v8_lvt $x_switch_p $switch_w $switch_l
device xmp_inv sky130_fd_pr__pfet_01v8 $x_inverter_p $inverter_wp $inverter_l
puts "top_switch: placed 4 devices"

# Join the two n-wells, which would otherwise sit closer than their spacing
shape nwell [expr {$x_switch_p + 1.0}] -1.2 [expr {$x_inverter_p - 0.9}] 1.2

# Wire the devices to the tracks
tracks {TOP 2.1 VCM 2.8 topen_b 3.5 TOPEN -1.9 topen_b_gate -2.6 VSS -3.3 VDD -4.0}
wire $x_inverter_n $inverter_wn $inverter_l ring topen_b TOPEN VSS
wire $x_switch_n $switch_w $switch_l VCM TOP TOPEN VSS
wire $x_switch_p $switch_w $switch_l VCM TOP topen_b_gate VDD
wire $x_inverter_p $inverter_wp $inverter_l ring topen_b TOPEN VDD
link [expr {$x_inverter_p + 1.6}] topen_b topen_b_gate
draw_tracks $track_width $west $ports
label_ports $track_width $west $ports
shape metal2 [expr {$x_inverter_p + 1.47}] 3.35 [expr {$x_inverter_p + 1.73}] 3.65
label topen_b c metal2

finish top_switch
quit -noprompt
