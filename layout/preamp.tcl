# preamp layout

# Device sizes in um. M1 and M2 are each drawn as two halves of pair_width,
# M3 as two fingers of tail_width, and each load as load_segments strips in
# series.
set pair_width 2.5
set pair_length 2.5
set clamp_width 1
set clamp_length 2
set tail_width 4
set tail_length 4
set load_length 210
set load_segments 7
set cap_side 5.3

# Spacings and pitches
set contact_length 0.29
set row_gap 0.9
set tap_width 0.41
set tap_clearance 0.6
set strip_pitch 0.83
set strip_width 0.35
set head_length 2.16
set strip_clearance 0.48
set bus_pitch 0.65
set bus_width 0.3
set capm_clearance 1.34
set plate_margin 0.2

puts "preamp: pair 2 x 2 halves W=$pair_width L=$pair_length, tail 2 x W=$tail_width L=$tail_length"

# Paint a rectangle (Magic's internal unit is 5 nm)
proc shape {layer x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {round($value * 200)}}]
    paint $layer
}

# Label a port on the last shape
proc pin {name layer index class} {
    label $name c $layer
    port make $index
    port class $class
}

# Drop from metal2 to metal1 at a point
proc via1 {x y} {
    shape metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    shape metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Drop from metal3 to metal2 at a point
proc via2 {x y} {
    shape metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    shape metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    shape via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Drop from metal4 to metal3 at a point
proc via3 {x y} {
    shape metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    shape metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    shape via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Contact local interconnect from metal1 at a point
proc mcon {x y} {
    shape locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    shape viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    shape metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# Draw a ring of substrate taps with outer edges x0 y0 x1 y1, covered by
# metal1 on its west and east sides, which no wire crosses
proc ring {kind x0 y0 x1 y1} {
    global tap_width
    if {$kind eq "native"} {
        lassign {mvpsubdiff mvpsubdiffcont} tap contact
    } else {
        lassign {psubdiff psubdiffcont} tap contact
    }
    set inset 0.12
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $tap_width}]] \
        [list $x0 [expr {$y1 - $tap_width}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $tap_width}] $y1] \
        [list [expr {$x1 - $tap_width}] $y0 $x1 $y1]]
    foreach side $sides {
        lassign $side a b c d
        shape $tap $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        shape $contact [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        shape locali $a $b $c $d
    }
    foreach side [lrange $sides 2 3] {
        lassign $side a b c d
        shape viali [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        shape metal1 $a $b $c $d
    }
}

# Draw a diffusion strip of count gates, left edge at x0 and centred on yc,
# with a contact and a metal1 strip on every source and drain and a gate
# contact under every gate, short of the strips, so that strips can pass
# down between gates. The centre of source or drain k goes to
# region(name,k) and the edges of gate i to gate(name,i).
proc fingers {name kind x0 yc width length count} {
    global contact_length region gate
    if {$kind eq "native"} {
        lassign {mvndiff mvnnfet mvndiffc} diffusion channel contact
    } else {
        lassign {ndiff nfet ndiffc} diffusion channel contact
    }
    set pitch [expr {$length + $contact_length}]
    set bottom [expr {$yc - 0.5 * $width}]
    set top [expr {$yc + 0.5 * $width}]
    shape $diffusion $x0 $bottom [expr {$x0 + $count * $pitch + $contact_length}] $top

    # Sources and drains
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$x0 + 0.5 * $contact_length + $k * $pitch}]
        shape $contact [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
        shape locali [expr {$x - 0.085}] [expr {$bottom - 0.02}] [expr {$x + 0.085}] [expr {$top + 0.02}]
        shape viali [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
        shape metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $top
        set region($name,$k) $x
    }

    # Gates, contacted below the strip
    set half [expr {max(0.085, 0.5 * $length - 0.19)}]
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$x0 + $contact_length + $i * $pitch}]
        set right [expr {$left + $length}]
        set x [expr {0.5 * ($left + $right)}]
        shape $channel $left $bottom $right $top
        shape poly $left $top $right [expr {$top + 0.2}]
        shape poly $left [expr {$bottom - 0.44}] $right $bottom
        shape polycont [expr {$x - $half}] [expr {$bottom - 0.36}] [expr {$x + $half}] [expr {$bottom - 0.19}]
        shape locali [expr {$x - $half - 0.08}] [expr {$bottom - 0.36}] [expr {$x + $half + 0.08}] [expr {$bottom - 0.19}]
        shape viali [expr {$x - $half}] [expr {$bottom - 0.36}] [expr {$x + $half}] [expr {$bottom - 0.19}]
        shape metal1 [expr {$x - $half - 0.06}] [expr {$bottom - 0.39}] [expr {$x + $half + 0.06}] [expr {$bottom - 0.16}]
        set gate($name,$i) [list $left $right]
    }
}

# Join a gate contact to a source or drain strip below the diffusion
proc tie {name index k bottom} {
    global region gate
    set x $region($name,$k)
    lassign $gate($name,$index) left right
    set centre [expr {0.5 * ($left + $right)}]
    shape metal1 [expr {min($x - 0.115, $centre)}] [expr {$bottom - 0.39}] [expr {max($x + 0.115, $centre)}] [expr {$bottom - 0.16}]
    shape metal1 [expr {$x - 0.115}] [expr {$bottom - 0.39}] [expr {$x + 0.115}] $bottom
}

# Start a fresh cell
cellname rename (UNNAMED) preamp
load preamp
units internal
drc off

# Place the pair row, centred on x = 0: clamp M5, dummy, M1 and M2 as
# A B B A, dummy, clamp M4
set pair_row_y 0.0
set items [list \
    [list clamp_west $clamp_length 1] [list dummy_west $pair_length 1] \
    [list pair_west $pair_length 2] [list pair_east $pair_length 2] \
    [list dummy_east $pair_length 1] [list clamp_east $clamp_length 1]]
set row_length [expr {($row_gap) * ([llength $items] - 1)}]
foreach item $items {
    lassign $item name length count
    set row_length [expr {$row_length + $count * ($length + $contact_length) + $contact_length}]
}
set x [expr {-0.5 * $row_length}]
foreach item $items {
    lassign $item name length count
    set width [expr {[string match clamp* $name] ? $clamp_width : $pair_width}]
    fingers $name native $x $pair_row_y $width $length $count
    set x [expr {$x + $count * ($length + $contact_length) + $contact_length + $row_gap}]
}
set row_west [expr {-0.5 * $row_length}]
set row_east [expr {0.5 * $row_length}]
set pair_bottom [expr {$pair_row_y - 0.5 * $pair_width}]
set pair_top [expr {$pair_row_y + 0.5 * $pair_width}]
set clamp_bottom [expr {$pair_row_y - 0.5 * $clamp_width}]
puts [format "preamp: pair row %.2f um long" $row_length]

# Tie each clamp's gate to its drain, the inner strip
tie clamp_west 0 1 $clamp_bottom
tie clamp_east 0 0 $clamp_bottom

# Set the bus levels above and below the pair row
set gate_stub [expr {$pair_bottom - 0.39}]
set inp_y [expr {$gate_stub - 0.45}]
set inn_y [expr {$inp_y - $bus_pitch}]
set tail_y [expr {$inn_y - $bus_pitch}]
set pair_ring_south [expr {$tail_y - 0.5 * $bus_width - 0.5 - $tap_width}]
set pair_ring_north [expr {$pair_top + 0.2 + $tap_clearance + $tap_width}]
set pair_ring_west [expr {$row_west - $tap_clearance - $tap_width}]
set pair_ring_east [expr {$row_east + $tap_clearance + $tap_width}]
set lower_y [expr {$pair_ring_north + 0.5}]
set upper_y [expr {$lower_y + $bus_pitch}]

# Track of an output bus at x. The buses swap tracks at x = 0, so that each
# has the same length on each.
proc out_y {bus x} {
    global lower_y upper_y
    expr {($bus eq "outn") == ($x < 0) ? $upper_y : $lower_y}
}

# Tie the dummies' gates, sources and drains to the ring below
foreach name {dummy_west dummy_east} {
    tie $name 0 0 $pair_bottom
    tie $name 0 1 $pair_bottom
    lassign $gate($name,0) left right
    set x [expr {0.5 * ($left + $right)}]
    shape metal1 [expr {$x - 0.13}] [expr {$pair_ring_south + 0.1}] [expr {$x + 0.13}] $gate_stub
    mcon $x [expr {$pair_ring_south + 0.5 * $tap_width}]
}

# Run the gate buses under the row, INP out to the west and INN to the east
set bus_west [expr {$pair_ring_west - 0.6}]
set bus_east [expr {$pair_ring_east + 0.6}]
lassign $gate(pair_east,1) left right
set bus_reach [expr {0.5 * ($left + $right) + 0.3}]
shape metal2 $bus_west [expr {$inp_y - 0.5 * $bus_width}] $bus_reach [expr {$inp_y + 0.5 * $bus_width}]
shape metal2 $bus_west [expr {$inp_y - 0.5 * $bus_width}] [expr {$bus_west + 0.3}] [expr {$inp_y + 0.5 * $bus_width}]
pin INP metal2 1 input
shape metal2 [expr {-$bus_reach}] [expr {$inn_y - 0.5 * $bus_width}] $bus_east [expr {$inn_y + 0.5 * $bus_width}]
shape metal2 [expr {$bus_east - 0.3}] [expr {$inn_y - 0.5 * $bus_width}] $bus_east [expr {$inn_y + 0.5 * $bus_width}]
pin INN metal2 2 input

# Drop each gate of the pair to its bus, A to INP and B to INN
foreach {name index bus} {pair_west 0 inp pair_west 1 inn pair_east 0 inn pair_east 1 inp} {
    lassign $gate($name,$index) left right
    set x [expr {0.5 * ($left + $right)}]
    set y [set ${bus}_y]
    shape metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $gate_stub
    via1 $x $y
}

# Lift each drain of the pair and each clamp strip to its bus above
set strips {
    clamp_west 0 outp clamp_west 1 outn
    pair_west 0 outn pair_west 2 outp
    pair_east 0 outp pair_east 2 outn
    clamp_east 0 outp clamp_east 1 outn
}
foreach {name k bus} $strips {
    set x $region($name,$k)
    set y [out_y $bus $x]
    shape metal1 [expr {$x - 0.115}] $pair_row_y [expr {$x + 0.115}] $y
    via1 $x $y
}

# Drop the two sources of the pair, between their gates, to the tail line
# under the gate buses, so that no tail wire runs beside a drain
set tail_reach [expr {$region(pair_east,1) + 0.115}]
foreach name {pair_west pair_east} {
    set x $region($name,1)
    shape metal1 [expr {$x - 0.115}] [expr {$tail_y - 0.15}] [expr {$x + 0.115}] $pair_row_y
}
shape metal1 [expr {-$tail_reach}] [expr {$tail_y - 0.15}] $tail_reach [expr {$tail_y + 0.15}]
label TAIL c metal1

# Ring the pair row and the gate buses with taps
ring native $pair_ring_west $pair_ring_south $pair_ring_east $pair_ring_north

# Place the tail M3 below the pair ring, drain in the middle
set tail_ring_north [expr {$pair_ring_south - 1.0}]
set tail_top [expr {$tail_ring_north - $tap_width - $tap_clearance - 0.2}]
set tail_centre [expr {$tail_top - 0.5 * $tail_width}]
set tail_bottom [expr {$tail_top - $tail_width}]
set tail_row_length [expr {2 * $tail_length + 3 * $contact_length}]
fingers tail core [expr {-0.5 * $tail_row_length}] $tail_centre $tail_width $tail_length 2
set nbias_y [expr {$tail_bottom - 0.39 - 0.45}]
set tail_ring_south [expr {$nbias_y - 0.5 * $bus_width - 0.5 - $tap_width}]
set tail_ring_west [expr {-0.5 * $tail_row_length - $tap_clearance - $tap_width}]
set tail_ring_east [expr {-$tail_ring_west}]
ring core $tail_ring_west $tail_ring_south $tail_ring_east $tail_ring_north

# Run the tail line down to the drain of M3
shape metal1 -0.13 $tail_centre 0.13 $tail_y

# Tie the sources of M3 to the ring's sides
foreach k {0 2} side [list $tail_ring_west $tail_ring_east] {
    set x $region(tail,$k)
    shape metal1 [expr {min($x, $side)}] [expr {$tail_centre - 0.3}] [expr {max($x, $side)}] [expr {$tail_centre + 0.3}]
}

# Drop the gates of M3 to the bias bus, which leaves to the west
foreach index {0 1} {
    lassign $gate(tail,$index) left right
    set x [expr {0.5 * ($left + $right)}]
    shape metal1 [expr {$x - 0.13}] $nbias_y [expr {$x + 0.13}] [expr {$tail_bottom - 0.39}]
    via1 $x $nbias_y
}
lassign $gate(tail,1) left right
shape metal2 $bus_west [expr {$nbias_y - 0.5 * $bus_width}] [expr {0.5 * ($left + $right) + 0.16}] [expr {$nbias_y + 0.5 * $bus_width}]
shape metal2 $bus_west [expr {$nbias_y - 0.5 * $bus_width}] [expr {$bus_west + 0.3}] [expr {$nbias_y + 0.5 * $bus_width}]
pin NBIAS metal2 5 input

# Draw the load array above the output buses: load_segments strips of each
# load, alternated A B A B with a dummy at each end, A for R1 (OUTN) and B
# for R2 (OUTP)
set segment_length [expr {double($load_length) / $load_segments}]
set body_length [expr {$segment_length - 0.16}]
set strips_total [expr {2 * $load_segments + 2}]
set array_half [expr {0.5 * ($strips_total - 1) * $strip_pitch + 0.5 * $strip_width}]
set array_ring_south [expr {$upper_y + 0.5 * $bus_width + 0.45}]
set array_bottom [expr {$array_ring_south + $tap_width + $strip_clearance}]
set body_bottom [expr {$array_bottom + $head_length}]
set body_top [expr {$body_bottom + $body_length}]
set array_top [expr {$body_top + $head_length}]
set array_ring_north [expr {$array_top + $strip_clearance + $tap_width}]
set array_ring_east [expr {$array_half + $strip_clearance + $tap_width}]
set array_ring_west [expr {-$array_ring_east}]
puts [format "preamp: loads of %d strips L=%.3f um each" $load_segments $segment_length]

# Give the position of each strip along x
proc strip_x {position} {
    global strips_total strip_pitch
    expr {($position - 0.5 * ($strips_total - 1)) * $strip_pitch}
}

for {set position 0} {$position < $strips_total} {incr position} {
    set x [strip_x $position]
    set x0 [expr {$x - 0.5 * $strip_width}]
    set x1 [expr {$x + 0.5 * $strip_width}]
    shape xhrpoly $x0 $body_bottom $x1 $body_top
    foreach {y0 y1} [list $array_bottom $body_bottom $body_top $array_top] {
        shape xpc $x0 $y0 $x1 $y1
        shape viali [expr {$x - 0.095}] [expr {$y0 + 0.085}] [expr {$x + 0.095}] [expr {$y1 - 0.085}]
        shape metal1 [expr {$x - 0.125}] [expr {$y0 + 0.025}] [expr {$x + 0.125}] [expr {$y1 - 0.025}]
    }
}
ring core $array_ring_west $array_ring_south $array_ring_east $array_ring_north

# Tie both heads of each dummy strip to the ring's sides
foreach position [list 0 [expr {$strips_total - 1}]] side [list $array_ring_west $array_ring_east] {
    set x [strip_x $position]
    foreach {y0 y1} [list $array_bottom $body_bottom $body_top $array_top] {
        set y [expr {0.5 * ($y0 + $y1)}]
        shape metal1 [expr {min($x, $side)}] [expr {$y - 0.3}] [expr {max($x, $side)}] [expr {$y + 0.3}]
    }
}

# Join the strips in series with metal2 jumpers across the heads. Segment
# j of A sits at position 2j + 1 and of B at 2j + 2. Even segments run down
# from VDD, so the jumper from segment j to j + 1 sits on the top heads for
# odd j. Each load takes the inner track at one end and the outer track at
# the other.
set inner_offset 0.55
set outer_offset 1.6
for {set j 0} {$j < $load_segments - 1} {incr j} {
    foreach load {a b} first {1 2} {
        set from [strip_x [expr {2 * $j + $first}]]
        set to [strip_x [expr {2 * $j + $first + 2}]]
        if {$j % 2 == 0} {
            set offset [expr {$load eq "a" ? $inner_offset : $outer_offset}]
            set y [expr {$body_bottom - $offset}]
        } else {
            set offset [expr {$load eq "a" ? $outer_offset : $inner_offset}]
            set y [expr {$body_top + $offset}]
        }
        via1 $from $y
        via1 $to $y
        shape metal2 $from [expr {$y - 0.5 * $bus_width}] $to [expr {$y + 0.5 * $bus_width}]
    }
}

# Lead the last segments down to the output buses, R1 to OUTN, R2 to OUTP
set last [expr {2 * $load_segments - 1}]
foreach position [list $last [expr {$last + 1}]] bus {outn outp} {
    set x [strip_x $position]
    set y [out_y $bus $x]
    shape metal1 [expr {$x - 0.125}] $y [expr {$x + 0.125}] [expr {$array_bottom + 0.1}]
    via1 $x $y
}

# Lead the first segments up to the VDD rail above the array
set vdd_y [expr {$array_ring_north + 0.6}]
foreach position {1 2} {
    set x [strip_x $position]
    shape metal1 [expr {$x - 0.125}] [expr {$array_top - 0.1}] [expr {$x + 0.125}] $vdd_y
}

# Place C5 (OUTN) west and C4 (OUTP) east of the array. Each top plate
# leaves at the south on metal4 and reaches its bus on metal3. Each bottom
# plate reaches over the array ring's side, where it drops to VSS.
set capm_south [expr {$upper_y + 0.5 * $bus_width + 0.3 + 0.44 + $capm_clearance}]
set capm_inner [expr {$array_ring_east + 0.6}]
foreach sign {-1 1} bus {outn outp} {
    set near [expr {$sign * $capm_inner}]
    set far [expr {$sign * ($capm_inner + $cap_side)}]
    set x0 [expr {min($near, $far)}]
    set x1 [expr {max($near, $far)}]
    set y0 $capm_south
    set y1 [expr {$capm_south + $cap_side}]
    set side [expr {$sign * ($array_ring_east - 0.5 * $tap_width)}]
    set plate_x0 [expr {min($x0 - $plate_margin, $side - 0.25)}]
    set plate_x1 [expr {max($x1 + $plate_margin, $side + 0.25)}]
    shape metal3 $plate_x0 [expr {$y0 - $plate_margin}] $plate_x1 [expr {$y1 + $plate_margin}]
    shape mimcap $x0 $y0 $x1 $y1
    shape mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    shape metal4 [expr {$x0 + 0.19}] [expr {$y0 + 0.19}] [expr {$x1 - 0.19}] [expr {$y1 - 0.19}]

    # Drop the bottom plate to the ring's side
    set y [expr {0.5 * ($y0 + $y1)}]
    via2 $side $y
    via1 $side $y

    # Lead the top plate to its bus
    set x [expr {0.5 * ($x0 + $x1)}]
    set island [expr {$y0 - $capm_clearance - 0.22}]
    shape metal4 [expr {$x - 0.3}] $island [expr {$x + 0.3}] [expr {$y0 + 0.5}]
    via3 $x $island
    set y [out_y $bus $x]
    shape metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $island
    via2 $x $y
}
set cap_west [expr {-$capm_inner - $cap_side - $plate_margin}]

# Run the output buses across the whole row. OUTP steps up on metal2 at
# x = 0 and OUTN steps down over it on metal3.
set out_west [expr {min($region(clamp_west,0), $cap_west + $plate_margin + 0.5 * $cap_side) - 0.16}]
set step 0.6
set bus_half [expr {0.5 * $bus_width}]
shape metal2 $out_west [expr {$upper_y - $bus_half}] [expr {-$step}] [expr {$upper_y + $bus_half}]
pin OUTN metal2 4 output
shape metal2 $step [expr {$lower_y - $bus_half}] [expr {-$out_west}] [expr {$lower_y + $bus_half}]
via2 [expr {-$step}] $upper_y
via2 $step $lower_y
shape metal3 [expr {-$step - 0.2}] [expr {$upper_y - 0.2}] [expr {$step + 0.2}] [expr {$upper_y + 0.2}]
shape metal3 [expr {$step - 0.2}] $lower_y [expr {$step + 0.2}] $upper_y
shape metal2 $out_west [expr {$lower_y - $bus_half}] $bus_half [expr {$lower_y + $bus_half}]
shape metal2 [expr {-$bus_half}] $lower_y $bus_half $upper_y
shape metal2 [expr {-$bus_half}] [expr {$upper_y - $bus_half}] [expr {-$out_west}] [expr {$upper_y + $bus_half}]
pin OUTP metal2 3 output

# Run VSS rails over the pair ring's sides and join the other rings
set rail_top [expr {$array_ring_south + 2.0}]
foreach sign {-1 1} {
    set outer [expr {$sign * $pair_ring_east}]
    set inner [expr {$sign * ($pair_ring_east - $tap_width)}]
    shape metal1 [expr {min($outer, $inner)}] [expr {$tail_ring_south}] [expr {max($outer, $inner)}] $rail_top
    shape metal1 [expr {min($inner, $sign * $array_ring_east)}] [expr {$rail_top - 0.6}] \
        [expr {max($inner, $sign * $array_ring_east)}] $rail_top
    shape metal1 [expr {min($inner, $sign * $tail_ring_east)}] $tail_ring_south \
        [expr {max($inner, $sign * $tail_ring_east)}] [expr {$tail_ring_south + 0.6}]
}
shape metal1 $pair_ring_west $tail_ring_south [expr {$pair_ring_west + $tap_width}] [expr {$tail_ring_south + 0.6}]
pin VSS metal1 7 inout

# Run the VDD rail across the top
set rail_west [expr {min($pair_ring_west, $cap_west)}]
shape metal1 $rail_west [expr {$vdd_y - 0.3}] [expr {-$rail_west}] [expr {$vdd_y + 0.3}]
pin VDD metal1 6 inout

# Write the cell, then check it
# A GDS written after Magic's DRC check lacks the loads' RPM implant, so the
# GDS is written first.
file mkdir build/layout
gds write build/layout/preamp.gds
puts "preamp: wrote build/layout/preamp.gds"
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "preamp: %.2f x %.2f um" [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
drc style drc(full)
drc on
select top cell
drc check
drc catchup
puts "preamp: [drc list count total] Magic DRC errors"
quit -noprompt
