# cdac_array layout

# Units are cap_mim_m3_1 at W = L = 1 um, drawn layer by layer because the
# kit's generator stops at 2 um. Sizes are in um.
set capm_half 0.5
set side_margin 0.2
set top_margin 0.14
set extension 0.405
set plate_space 1.2

# Four leads pass under every plate, each with room for its own via2.
set leads {-0.525 -0.175 0.175 0.525}

set plate_width [expr {2 * ($capm_half + $side_margin)}]
set plate_height [expr {2 * $capm_half + $top_margin + $extension}]
set pitch_x [expr {$plate_width + $plate_space}]
set pitch_y [expr {$plate_height + $plate_space}]
set centre_x [expr {5 * $pitch_x}]
set centre_y [expr {5 * $pitch_y}]
set pin_reach 2.0

# Group of each cell in a quadrant, row by row (a Latin square)
set latin {{0 1 2 3} {2 3 0 1} {3 2 1 0} {1 0 3 2}}

# Group offsets of each quadrant row: lower-left, then lower-right. The
# turned image of each cell takes the next offset.
set offsets {{0 8} {10 2} {12 4} {6 14}}

puts [format "cdac_array: pitch %.3f x %.3f um" $pitch_x $pitch_y]

# Paint a rectangle, or its image turned 180 degrees about the array centre
# (Magic's internal unit is 5 nm)
proc shape {layer x0 y0 x1 y1 {turned 0}} {
    global centre_x centre_y
    if {$turned} {
        lassign [list [expr {2 * $centre_x - $x1}] [expr {2 * $centre_y - $y1}] \
                     [expr {2 * $centre_x - $x0}] [expr {2 * $centre_y - $y0}]] x0 y0 x1 y1
    }
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {round($value * 200)}}]
    paint $layer
}

# Label a port on the last shape
proc pin {name layer index} {
    label $name c $layer
    port make $index
    port class inout
}

# Draw one unit at column i, row j in the lower-half orientation, with its
# extension to the south, or the turned image of that unit
proc unit {i j kind turned {stub 1}} {
    global pitch_x pitch_y capm_half side_margin top_margin extension leads
    set x [expr {$i * $pitch_x}]
    set y [expr {$j * $pitch_y}]
    set bottom [expr {$y - $capm_half - $extension}]
    set side [expr {$capm_half + $side_margin}]

    # Bottom plate and capacitor
    shape metal3 [expr {$x - $side}] $bottom [expr {$x + $side}] [expr {$y + $capm_half + $top_margin}] $turned
    shape mimcap [expr {$x - $capm_half}] [expr {$y - $capm_half}] [expr {$x + $capm_half}] [expr {$y + $capm_half}] $turned

    if {$kind in {dummy tied}} {
        # Short the plates on metal4, leaving the top half free for the top-plate bar
        shape mimcc [expr {$x - 0.16}] [expr {$y - 0.42}] [expr {$x + 0.16}] [expr {$y - 0.10}] $turned
        shape via3 [expr {$x - 0.16}] [expr {$bottom + 0.005}] [expr {$x + 0.16}] [expr {$bottom + 0.325}] $turned
        shape metal4 [expr {$x - 0.165}] $bottom [expr {$x + 0.165}] [expr {$y - 0.095}] $turned
        if {$kind eq "dummy"} return
        set lead [lindex $leads 0]
    } else {
        # Contact the top plate and reach the top-plate column to the west
        shape mimcc [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] $turned
        if {$stub} {
            shape metal4 [expr {$x - 0.5 * $pitch_x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}] $turned
        }
        set lead [lindex $leads $kind]
    }

    # Drop the bottom plate to metal2 under its own extension
    set lead_x [expr {$x + $lead}]
    shape via2 [expr {$lead_x - 0.14}] [expr {$bottom + 0.025}] [expr {$lead_x + 0.14}] [expr {$bottom + 0.305}] $turned
    shape metal2 [expr {$lead_x - 0.14}] [expr {$bottom - 0.02}] [expr {$lead_x + 0.14}] [expr {$bottom + 0.35}] $turned
}

# Run a lead from the row 4 extension to its pin below the array, so that
# every lead has the same length and crosses the same gaps
proc lead {i lead name index turned} {
    global pitch_x pitch_y capm_half extension pin_reach
    set x [expr {$i * $pitch_x + $lead}]
    set top [expr {4 * $pitch_y - $capm_half - $extension + 0.35}]
    set end [expr {-$capm_half - $extension - $pin_reach}]
    shape metal2 [expr {$x - 0.07}] $end [expr {$x + 0.07}] $top $turned
    shape metal2 [expr {$x - 0.07}] $end [expr {$x + 0.07}] [expr {$end + 0.14}] $turned
    pin $name metal2 $index
}

# Start a fresh cell
cellname rename (UNNAMED) cdac_array
load cdac_array
units internal
drc off

# Place the groups: one unit of each group in every row and column of a
# quadrant, and offset 2m + 1 turned about the centre from offset 2m
array set slot_at {}
for {set group 0} {$group < 4} {incr group} {
    for {set row 0} {$row < 4} {incr row} {
        set column [lsearch [lindex $latin $row] $group]
        lassign [lindex $offsets $row] left right
        set slot_at([expr {1 + $column}],[expr {1 + $row}]) [expr {16 * $group + $left}]
        set slot_at([expr {9 - $column}],[expr {1 + $row}]) [expr {16 * $group + $right}]
    }
}

# Draw the lower half and its turned image, then the LSB unit at the centre
set drawn 0
for {set j 0} {$j <= 5} {incr j} {
    for {set i 0} {$i <= 10} {incr i} {
        if {$j == 5 && $i >= 5} continue
        foreach turned {0 1} {
            set place [expr {$turned ? "[expr {10 - $i}],[expr {10 - $j}]" : "$i,$j"}]
            if {[info exists slot_at($i,$j)]} {
                set slot [expr {$slot_at($i,$j) + $turned}]
                set map($place) $slot
                unit $i $j [expr {$j - 1}] $turned
                lead $i [lindex $leads [expr {$j - 1}]] "B\[$slot\]" [expr {64 - $slot}] $turned
            } elseif {$j == 5 || ($i == 0 && $j == 4) || ($i == 10 && $j == 4)} {
                unit $i $j tied $turned
            } else {
                unit $i $j dummy $turned
            }
            incr drawn
        }
    }
}
unit 5 5 3 0
set map(5,5) L
incr drawn
puts "cdac_array: $drawn units"

# Print the slot map, north row first (d for a dummy, L for the LSB unit)
for {set j 10} {$j >= 0} {incr j -1} {
    set row {}
    for {set i 0} {$i <= 10} {incr i} {
        lappend row [format %3s [expr {[info exists map($i,$j)] ? $map($i,$j) : "d"}]]
    }
    puts "cdac_array: row $j [join $row {}]"
}

# Lead the LSB unit down the centre column
set lsb_x [expr {$centre_x + [lindex $leads end]}]
set lsb_top [expr {$centre_y - $capm_half - $extension + 0.35}]
set end [expr {-$capm_half - $extension - $pin_reach}]
shape metal2 [expr {$lsb_x - 0.07}] $end [expr {$lsb_x + 0.07}] $lsb_top
shape metal2 [expr {$lsb_x - 0.07}] $end [expr {$lsb_x + 0.07}] [expr {$end + 0.14}]
pin BL metal2 65

# Run the top plate up every column gap and join the gaps with two bars
# over the centre row, which stop at the gaps beside the LSB unit
# The halves meet over the free halves of the centre dummies next to the LSB
# unit instead, so that no top-plate metal but its own stub lies over the
# LSB unit's plate, as for every MSB unit.
set strip_low [expr {$capm_half + $top_margin}]
set strip_high [expr {10 * $pitch_y - $strip_low}]
for {set gap 0} {$gap < 10} {incr gap} {
    set x [expr {($gap + 0.5) * $pitch_x}]
    shape metal4 [expr {$x - 0.165}] $strip_low [expr {$x + 0.165}] $strip_high
}
set west [expr {-$capm_half - $side_margin - $pin_reach}]
set inner_gap [expr {$centre_x - 0.5 * $pitch_x}]
foreach turned {0 1} {
    shape metal4 $west [expr {$centre_y + 0.205}] [expr {$inner_gap + 0.165}] [expr {$centre_y + 0.535}] $turned
    shape metal4 [expr {$inner_gap - 0.165}] [expr {4 * $pitch_y + 0.205}] \
        [expr {2 * $centre_x - $inner_gap + 0.165}] [expr {4 * $pitch_y + 0.535}] $turned
}
shape metal4 $west [expr {$centre_y + 0.205}] [expr {$west + 0.33}] [expr {$centre_y + 0.535}]
pin TOP metal4 0
shape metal4 $west [expr {$centre_y + 0.205}] [expr {$west + 0.33}] [expr {$centre_y + 0.535}] 1
label TOP c metal4

# Join the dummies: metal4 along the ring and up the centre column, metal2
# along the centre row and past the top-plate bars at the ring
set row_lead [expr {$centre_y - $capm_half - $extension + 0.025}]
set ring_lead [lindex $leads 0]
set ring_up [expr {2 * $centre_y - $row_lead + $pitch_y}]
foreach turned {0 1} {
    shape metal4 $west -0.425 [expr {10 * $pitch_x + 0.165}] -0.095 $turned
    foreach x [list 0 $centre_x [expr {10 * $pitch_x}]] {
        shape metal4 [expr {$x - 0.165}] -0.425 [expr {$x + 0.165}] [expr {4 * $pitch_y - 0.095}] $turned
    }
    shape metal2 $ring_lead $row_lead [expr {4 * $pitch_x + $ring_lead}] [expr {$row_lead + 0.28}] $turned
    shape metal2 [expr {$ring_lead - 0.07}] [expr {$row_lead - $pitch_y}] [expr {$ring_lead + 0.07}] $ring_up $turned
    shape metal2 [expr {$ring_lead - 0.07}] [expr {$ring_up - 0.28}] [expr {-$ring_lead + 0.07}] $ring_up $turned
}
shape metal4 $west -0.425 [expr {$west + 0.33}] -0.095
pin VSS metal4 66

# Tie the substrate under the array to VSS with a tap ring outside the pins
# Without it the substrate is a node of its own in the extraction, reached
# only through capacitors, and the plates' capacitance to it floats.
set ring_width 0.6
set ring_west [expr {$west - 0.9}]
set ring_south [expr {$end - 0.7}]
set ring_east [expr {2 * $centre_x - $ring_west}]
set ring_north [expr {2 * $centre_y - $ring_south}]
set inset 0.13
foreach turned {0 1} {
    foreach layer {psubstratepdiff locali} {
        shape $layer $ring_west $ring_south $ring_east [expr {$ring_south + $ring_width}] $turned
        shape $layer $ring_west $ring_south [expr {$ring_west + $ring_width}] $ring_north $turned
    }
    shape psubstratepcontact [expr {$ring_west + $ring_width + $inset}] [expr {$ring_south + $inset}] \
        [expr {$ring_east - $ring_width - $inset}] [expr {$ring_south + $ring_width - $inset}] $turned
    shape psubstratepcontact [expr {$ring_west + $inset}] [expr {$ring_south + $inset}] \
        [expr {$ring_west + $ring_width - $inset}] [expr {$ring_north - $inset}] $turned
}

# Stack the ring up to the VSS bar at the west end of row 0
set stack_x0 $ring_west
set stack_x1 [expr {$ring_west + $ring_width}]
shape metal4 $stack_x0 -0.425 $west -0.095
foreach layer {metal1 metal2 metal3 metal4} {
    shape $layer $stack_x0 -0.56 $stack_x1 0.04
}
foreach layer {viali via1 via2 via3} {
    shape $layer [expr {$stack_x0 + 0.1}] -0.46 [expr {$stack_x1 - 0.1}] -0.06
}

# Check and write the cell
drc style drc(full)
drc on
select top cell
drc check
drc catchup
puts "cdac_array: [drc list count total] Magic DRC errors"
file mkdir build/layout
gds write build/layout/cdac_array.gds
puts "cdac_array: wrote build/layout/cdac_array.gds"
quit -noprompt
