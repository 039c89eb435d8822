# strongarm layout

# Device sizes in um, as in the schematic. The tail and the second clock
# inverter are drawn as two equal fingers each.
set gate_length 0.15
set tail_width 2.0
set input_width 4.0
set nlatch_width 1.0
set platch_width 1.0
set reset_width 0.5
set buffer_p1_width 0.84
set buffer_n1_width 0.42
set buffer_p2_width 2.0
set buffer_n2_width 1.0

# Kit rules and margins
set contact 0.17
set contact_gap 0.055
set contact_inset 0.06
set endcap 0.13
set poly_space 0.21
set poly_diff 0.075
set diff_space 0.3
set well_margin 0.18
set rail 0.5

set pitch [expr {$gate_length + 2 * $contact_gap + $contact}]
set diff_end [expr {$contact / 2 + $contact_inset}]
set half_gate [expr {$gate_length / 2}]
set half_line 0.075

# Columns of the left half, counted from the axis in contact pitches. The
# right half is the mirror image.
set x_xn [expr {-$pitch}]
set x_outn [expr {-2 * $pitch}]
set x_reset_outn [expr {-3 * $pitch}]
set x_pload [expr {$x_reset_outn - 2 * $diff_end - $diff_space}]
set x_pload_vdd [expr {$x_pload - $pitch}]
set x_cross [expr {$x_pload - $pitch / 2}]
set x_input_contact [expr {-2.5 * $pitch}]
set x_buffer [expr {-3 * $pitch}]
set x_clkb_contact [expr {-2 * $pitch}]
set x_clk_contact [expr {$x_buffer - 2 * $pitch}]
set x_edge [expr {$x_pload_vdd - $diff_end - $well_margin - 0.35}]
set x_tap [expr {$x_edge + 1.1}]

# Rows from the south edge
set y_tail_gate [expr {$rail + 0.35}]
set y_tail [expr {$y_tail_gate + 0.3}]
set y_tail_top [expr {$y_tail + $tail_width / 2}]
set y_input_gate [expr {$y_tail_top + $endcap + $poly_space + $half_line + 0.04}]
set y_input [expr {$y_input_gate + $half_line + $poly_space + $endcap + 0.04}]
set y_input_top [expr {$y_input + $input_width}]
set y_dummy_tie [expr {$y_input_top + 0.15}]
set y_nlatch [expr {$y_input_top + 0.7}]
set y_nlatch_top [expr {$y_nlatch + $nlatch_width}]
set y_cross [expr {$y_nlatch_top + 0.5}]
set y_lane_p [expr {$y_cross + 0.25}]
set y_lane_n [expr {$y_cross - 0.25}]
set y_outn_jog [expr {$y_cross + 0.7}]
set y_platch [expr {$y_cross + 1.0}]
set y_reset_top [expr {$y_platch + $reset_width}]
set y_pload_top [expr {$y_platch + $platch_width}]
set y_reset_gate [expr {$y_reset_top + 0.35}]
set y_vdd [expr {max($y_pload_top, $y_reset_gate) + 0.4}]
set y_buffer_p [expr {$y_vdd + $rail + 0.3}]
set y_buffer_p_top [expr {$y_buffer_p + max($buffer_p2_width / 2, $buffer_p1_width)}]
set y_buffer_gate [expr {$y_buffer_p_top + 0.35}]
set y_buffer_n [expr {$y_buffer_gate + 0.3}]
set y_buffer_n_top [expr {$y_buffer_n + max($buffer_n2_width / 2, $buffer_n1_width)}]
set y_top_rail [expr {$y_buffer_n_top + 0.4}]
set y_top [expr {$y_top_rail + $rail}]
set y_well [expr {$y_platch - $well_margin}]
set y_well_top [expr {$y_buffer_p_top + $well_margin}]

puts [format "strongarm: contact pitch %.3f um, input pair W %.2f L %.2f" $pitch $input_width $gate_length]

# Paint a rectangle, and its mirror image about the axis while mirrored is
# set (Magic's internal unit is 5 nm)
set mirrored 0
proc shape {layer x0 y0 x1 y1} {
    global mirrored
    set images [list [list $x0 $y0 $x1 $y1]]
    if {$mirrored} {
        lappend images [list [expr {-$x1}] $y0 [expr {-$x0}] $y1]
    }
    foreach image $images {
        box values {*}[lmap value $image {expr {round($value * 200)}}]
        paint $layer
    }
}

# Draw a diffusion strip with its gates, contacts and local interconnect.
# Contacts sit at x + i pitch, gates between them, and the gate poly stops at
# the end caps.
proc strip {diff contact_layer x y width count} {
    global pitch diff_end contact contact_inset endcap half_gate
    set x_last [expr {$x + ($count - 1) * $pitch}]
    shape $diff [expr {$x - $diff_end}] $y [expr {$x_last + $diff_end}] [expr {$y + $width}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set gate [expr {$x + ($i + 0.5) * $pitch}]
        shape poly [expr {$gate - $half_gate}] [expr {$y - $endcap}] [expr {$gate + $half_gate}] [expr {$y + $width + $endcap}]
    }
    for {set i 0} {$i < $count} {incr i} {
        set centre [expr {$x + $i * $pitch}]
        shape $contact_layer [expr {$centre - $contact / 2}] [expr {$y + $contact_inset}] \
            [expr {$centre + $contact / 2}] [expr {$y + $width - $contact_inset}]
        shape locali [expr {$centre - $contact / 2}] [expr {$y - 0.02}] \
            [expr {$centre + $contact / 2}] [expr {$y + $width + 0.02}]
    }
}

# Strap a contact column with mcon and metal1
proc strap {x y0 y1} {
    shape viali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    shape metal1 [expr {$x - 0.115}] [expr {$y0 - 0.06}] [expr {$x + 0.115}] [expr {$y1 + 0.06}]
}

# Contact a poly line: pad, local interconnect, and mcon with a metal1 pad
proc gate_contact {x y} {
    shape poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    shape pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    shape locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    shape viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    shape metal1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
}

# Stack vias from metal1 up to metal2 or metal3
proc via_stack {x y top} {
    shape metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$top eq "metal2"} {
        shape metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        return
    }
    shape metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    shape via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    shape metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Draw a substrate or well tap rail across the cell
proc tap_rail {diff contact_layer x0 y0 x1 y1} {
    shape $diff $x0 $y0 $x1 $y1
    shape $contact_layer [expr {$x0 + 0.15}] [expr {$y0 + 0.165}] [expr {$x1 - 0.15}] [expr {$y1 - 0.165}]
    shape locali $x0 $y0 $x1 $y1
    shape viali [expr {$x0 + 0.2}] [expr {$y0 + 0.165}] [expr {$x1 - 0.2}] [expr {$y1 - 0.165}]
    shape metal1 $x0 $y0 $x1 $y1
}

# Label a port on the box
proc pin {name layer index class x y} {
    box values {*}[lmap value [list [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]] \
        {expr {round($value * 200)}}]
    label $name c $layer
    port make $index
    port class $class
}

# Label an inner net
proc net_label {name layer x y} {
    box values {*}[lmap value [list [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]] \
        {expr {round($value * 200)}}]
    label $name c $layer
}

# Start a fresh cell
cellname rename (UNNAMED) strongarm
load strongarm
units internal
drc off

# Draw the n-well and the supply rails
shape nwell [expr {$x_pload_vdd - $diff_end - $well_margin}] $y_well \
    [expr {-$x_pload_vdd + $diff_end + $well_margin}] $y_well_top
tap_rail psubstratepdiff psubstratepcontact $x_edge 0 [expr {-$x_edge}] $rail
tap_rail psubstratepdiff psubstratepcontact $x_edge $y_top_rail [expr {-$x_edge}] $y_top
tap_rail nsubstratendiff nsubstratencontact [expr {$x_pload_vdd - $diff_end}] $y_vdd \
    [expr {-$x_pload_vdd + $diff_end}] [expr {$y_vdd + $rail}]

# Place the tail switch on the axis and join its gates under it
strip ndiff ndc [expr {-$pitch}] $y_tail [expr {$tail_width / 2}] 3
shape poly [expr {-$pitch / 2 - $half_gate}] [expr {$y_tail_gate - $half_line}] \
    [expr {$pitch / 2 + $half_gate}] [expr {$y_tail_gate + $half_line}]
set mirrored 1
shape poly [expr {-$pitch / 2 - $half_gate}] [expr {$y_tail_gate - $half_line}] \
    [expr {-$pitch / 2 + $half_gate}] $y_tail
shape locali [expr {-$pitch - 0.085}] $rail [expr {-$pitch + 0.085}] $y_tail
set mirrored 0
gate_contact 0 $y_tail_gate
via_stack 0 $y_tail_gate metal3

# Place the input pair around PS on the axis, with dummy poly outside
strip ndiff ndc [expr {-$pitch}] $y_input $input_width 3
shape locali -0.085 $y_tail_top 0.085 $y_input
strap 0 [expr {$y_input + $contact_inset}] [expr {$y_input_top - $contact_inset}]
set mirrored 1
set dummy_x [expr {-$pitch - $diff_end - $poly_diff}]
shape poly [expr {$dummy_x - $gate_length}] [expr {$y_input - $endcap}] $dummy_x [expr {$y_input_top + $endcap}]
strap $x_xn [expr {$y_input + $contact_inset}] [expr {$y_input_top - $contact_inset}]

# Tie the dummy poly to the tap column above the pair
set x_dummy_contact [expr {$x_tap + 0.57}]
shape poly $x_dummy_contact [expr {$y_dummy_tie - 0.075}] $dummy_x [expr {$y_dummy_tie + 0.075}]
shape poly [expr {$x_dummy_contact - 0.165}] [expr {$y_dummy_tie - 0.135}] \
    [expr {$x_dummy_contact + 0.165}] [expr {$y_dummy_tie + 0.135}]
shape pc [expr {$x_dummy_contact - 0.085}] [expr {$y_dummy_tie - 0.085}] \
    [expr {$x_dummy_contact + 0.085}] [expr {$y_dummy_tie + 0.085}]
shape locali $x_tap [expr {$y_dummy_tie - 0.085}] [expr {$x_dummy_contact + 0.165}] [expr {$y_dummy_tie + 0.085}]

# Take each input gate out under the pair, clear of the tail's end caps
shape poly [expr {-$pitch / 2 - $half_gate}] [expr {$y_input_gate - $half_line}] \
    [expr {-$pitch / 2 + $half_gate}] $y_input
shape poly $x_input_contact [expr {$y_input_gate - $half_line}] \
    [expr {-$pitch / 2 + $half_gate}] [expr {$y_input_gate + $half_line}]
gate_contact $x_input_contact $y_input_gate
shape metal1 $x_edge [expr {$y_input_gate - 0.115}] $x_input_contact [expr {$y_input_gate + 0.115}]

# Tap the substrate beside the NMOS rows
shape psubstratepdiff [expr {$x_tap - 0.25}] 0 [expr {$x_tap + 0.25}] $y_nlatch_top
shape psubstratepcontact [expr {$x_tap - 0.085}] [expr {$rail + 0.1}] [expr {$x_tap + 0.085}] [expr {$y_nlatch_top - 0.12}]
shape locali [expr {$x_tap - 0.25}] 0 [expr {$x_tap + 0.25}] $y_nlatch_top

# Place the cross-coupled NMOS and join XN to the pair on local interconnect
strip ndiff ndc $x_outn $y_nlatch $nlatch_width 2
shape locali [expr {$x_xn - 0.085}] $y_input_top [expr {$x_xn + 0.085}] $y_nlatch
strap $x_outn [expr {$y_nlatch + $contact_inset}] [expr {$y_nlatch_top - $contact_inset}]

# Place the PMOS row: the XN and OUTN resets, then the cross-coupled load
strip pdiff pdc $x_reset_outn $y_platch $reset_width 3
strip pdiff pdc $x_pload_vdd $y_platch $platch_width 2
shape locali [expr {$x_xn - 0.085}] $y_nlatch_top [expr {$x_xn + 0.085}] $y_platch
shape locali [expr {$x_outn - 0.085}] $y_reset_top [expr {$x_outn + 0.085}] $y_vdd
shape locali [expr {$x_pload_vdd - 0.085}] $y_pload_top [expr {$x_pload_vdd + 0.085}] $y_vdd
shape locali [expr {$x_pload - 0.085}] $y_reset_top [expr {$x_reset_outn + 0.085}] [expr {$y_reset_top + 0.2}]
strap $x_reset_outn [expr {$y_platch + $contact_inset}] [expr {$y_reset_top - $contact_inset}]

# Join OUTN of the NMOS and PMOS rows with a jog, and bring it out west
shape metal1 [expr {$x_outn - 0.115}] $y_nlatch_top [expr {$x_outn + 0.115}] [expr {$y_outn_jog + 0.115}]
shape metal1 [expr {$x_reset_outn - 0.115}] [expr {$y_outn_jog - 0.115}] [expr {$x_reset_outn + 0.115}] $y_platch
shape metal1 $x_edge [expr {$y_outn_jog - 0.115}] [expr {$x_outn + 0.115}] [expr {$y_outn_jog + 0.115}]

# Join the gates of the cross-coupled pair on poly between the rows
shape poly [expr {$x_outn + $pitch / 2 - $half_gate}] $y_nlatch_top \
    [expr {$x_outn + $pitch / 2 + $half_gate}] [expr {$y_cross + $half_line}]
shape poly [expr {$x_cross - $half_gate}] [expr {$y_cross - $half_line}] \
    [expr {$x_outn + $pitch / 2 + $half_gate}] [expr {$y_cross + $half_line}]
shape poly [expr {$x_cross - $half_gate}] [expr {$y_cross - $half_line}] [expr {$x_cross + $half_gate}] $y_platch
gate_contact $x_cross $y_cross
set mirrored 0

# Cross the axis on metal2. Each lane has the same length and the same jog,
# the OUTP lane above the gate contacts and the OUTN lane below.
shape metal1 [expr {$x_cross - 0.13}] $y_cross [expr {$x_cross + 0.13}] $y_lane_p
via_stack $x_cross $y_lane_p metal2
via_stack [expr {-$x_outn}] $y_lane_p metal2
shape metal2 [expr {$x_cross - 0.16}] [expr {$y_lane_p - 0.13}] [expr {-$x_outn + 0.16}] [expr {$y_lane_p + 0.13}]
shape metal1 [expr {-$x_cross - 0.13}] $y_lane_n [expr {-$x_cross + 0.13}] $y_cross
via_stack [expr {-$x_cross}] $y_lane_n metal2
via_stack $x_outn $y_lane_n metal2
shape metal2 [expr {$x_outn - 0.16}] [expr {$y_lane_n - 0.13}] [expr {-$x_cross + 0.16}] [expr {$y_lane_n + 0.13}]

# Join the reset gates across the axis above the PMOS row
set mirrored 1
shape poly [expr {$x_reset_outn + $pitch / 2 - $half_gate}] $y_reset_top \
    [expr {$x_reset_outn + $pitch / 2 + $half_gate}] [expr {$y_reset_gate + $half_line}]
shape poly [expr {$x_xn - $pitch / 2 - $half_gate}] $y_reset_top \
    [expr {$x_xn - $pitch / 2 + $half_gate}] [expr {$y_reset_gate + $half_line}]
set mirrored 0
shape poly [expr {$x_reset_outn + $pitch / 2 - $half_gate}] [expr {$y_reset_gate - $half_line}] \
    [expr {-$x_reset_outn - $pitch / 2 + $half_gate}] [expr {$y_reset_gate + $half_line}]
gate_contact 0 $y_reset_gate
via_stack 0 $y_reset_gate metal3

# Place the clock buffer, its second inverter on the axis and its first to the west
strip pdiff pdc [expr {-$pitch}] $y_buffer_p [expr {$buffer_p2_width / 2}] 3
strip ndiff ndc [expr {-$pitch}] $y_buffer_n [expr {$buffer_n2_width / 2}] 3
strip pdiff pdc [expr {$x_buffer - $pitch}] $y_buffer_p $buffer_p1_width 2
strip ndiff ndc [expr {$x_buffer - $pitch}] $y_buffer_n $buffer_n1_width 2
set mirrored 1
shape poly [expr {-$pitch / 2 - $half_gate}] $y_buffer_p [expr {-$pitch / 2 + $half_gate}] $y_buffer_n
shape locali [expr {-$pitch - 0.085}] [expr {$y_vdd + $rail}] [expr {-$pitch + 0.085}] $y_buffer_p
shape locali [expr {-$pitch - 0.085}] $y_buffer_n_top [expr {-$pitch + 0.085}] $y_top_rail
set mirrored 0
shape poly [expr {$x_buffer - $pitch / 2 - $half_gate}] $y_buffer_p [expr {$x_buffer - $pitch / 2 + $half_gate}] $y_buffer_n
set x_buffer_supply [expr {$x_buffer - $pitch}]
shape locali [expr {$x_buffer_supply - 0.085}] [expr {$y_vdd + $rail}] [expr {$x_buffer_supply + 0.085}] $y_buffer_p
shape locali [expr {$x_buffer_supply - 0.085}] [expr {$y_buffer_n + $buffer_n1_width}] \
    [expr {$x_buffer_supply + 0.085}] $y_top_rail

# Join CLKI of the buffer and send it down the axis on metal3
shape locali -0.085 $y_buffer_p 0.085 $y_buffer_n
set y_clki_tap [expr {$y_buffer_p + $contact_inset}]
strap 0 $y_clki_tap [expr {$y_buffer_p + $buffer_p2_width / 2 - $contact_inset}]
set y_clki_via [expr {$y_buffer_p + $buffer_p2_width / 4}]
via_stack 0 $y_clki_via metal3
shape metal3 -0.17 [expr {$y_tail_gate - 0.17}] 0.17 [expr {$y_clki_via + 0.17}]

# CLKB from the first inverter to the second inverter's gates
shape locali [expr {$x_buffer - 0.085}] [expr {$y_buffer_p + $buffer_p1_width}] [expr {$x_buffer + 0.085}] $y_buffer_n
shape poly $x_clkb_contact [expr {$y_buffer_gate - $half_line}] [expr {$pitch / 2 + $half_gate}] [expr {$y_buffer_gate + $half_line}]
gate_contact $x_clkb_contact $y_buffer_gate
shape locali [expr {$x_buffer - 0.085}] [expr {$y_buffer_gate - 0.085}] $x_clkb_contact [expr {$y_buffer_gate + 0.085}]

# CLK in from the west
shape poly $x_clk_contact [expr {$y_buffer_gate - $half_line}] [expr {$x_buffer - $pitch / 2 + $half_gate}] \
    [expr {$y_buffer_gate + $half_line}]
gate_contact $x_clk_contact $y_buffer_gate
shape metal1 $x_edge [expr {$y_buffer_gate - 0.115}] $x_clk_contact [expr {$y_buffer_gate + 0.115}]

# Join the VSS rails on metal2 at both edges
set mirrored 1
set x_strap [expr {$x_edge + 0.15}]
via_stack $x_strap [expr {$rail / 2}] metal2
via_stack $x_strap [expr {$y_top_rail + $rail / 2}] metal2
shape metal2 $x_edge [expr {$rail / 2 - 0.13}] [expr {$x_edge + 0.3}] [expr {$y_top_rail + $rail / 2 + 0.13}]
set mirrored 0

# Label the ports and the inner nets
set y_label_input [expr {$y_input + $input_width / 2}]
pin INP metal1 1 input [expr {$x_edge + 0.1}] $y_input_gate
pin INN metal1 2 input [expr {-$x_edge - 0.1}] $y_input_gate
pin CLK metal1 3 input [expr {$x_edge + 0.1}] $y_buffer_gate
pin OUTP metal1 4 output [expr {-$x_edge - 0.1}] $y_outn_jog
pin OUTN metal1 5 output [expr {$x_edge + 0.1}] $y_outn_jog
pin VDD metal1 6 inout 0 [expr {$y_vdd + $rail / 2}]
pin VSS metal1 7 inout 0 [expr {$rail / 2}]
net_label XN metal1 $x_xn $y_label_input
net_label XP metal1 [expr {-$x_xn}] $y_label_input
net_label PS metal1 0 $y_label_input
net_label CLKI metal3 0 [expr {($y_cross + $y_platch) / 2}]
net_label CLKB metal1 $x_clkb_contact $y_buffer_gate

# Check and write the cell
drc style drc(full)
drc on
select top cell
drc check
drc catchup
puts "strongarm: [drc list count total] Magic DRC errors"
select top cell
lassign [box values] left bottom right top
puts [format "strongarm: %.2f x %.2f um" [expr {($right - $left) / 200.0}] [expr {($top - $bottom) / 200.0}]]
file mkdir build/layout
gds write build/layout/strongarm.gds
puts "strongarm: wrote build/layout/strongarm.gds"
quit -noprompt
