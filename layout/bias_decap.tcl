# bias_decap layout

source layout/devices.tcl

set side 22
set ports {NBIAS VSS}

# Start a fresh cell
cellname rename (UNNAMED) bias_decap
load bias_decap
units internal
drc off

# Place the capacitor, centred on the origin
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc1 w $side l $side
select cell xc1
set child [lindex [what -list] 2 0 1]
delete
box values 0 0 0 0
getcell $child child 0 0
identify xc1
select clear
puts "bias_decap: MIM capacitor of $side um by $side um"

# Take NBIAS from the top plate on metal4 and VSS from the bottom plate on metal3
set plate_edge [expr {0.5 * $side + 0.5}]
shape metal4 -1 -1 1 1
pin NBIAS metal4 1
shape metal3 [expr {-$plate_edge - 0.4}] -1 [expr {-$plate_edge}] 1
pin VSS metal3 2

finish bias_decap
quit -noprompt
