# Routed power at the typical corner

# Load the routed block with the typical library
read_liberty $::env(TYPICAL_LIB)
read_db $::env(ROUTED_ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Extract with the kit's nominal rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(REPORT_DIR)/typical.spef
read_spef $::env(REPORT_DIR)/typical.spef

# Annotate the ports from the VCD
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)
report_activity_annotation > $::env(REPORT_DIR)/typical.ports_annotated.rpt

# Annotate inner nets under any of their RTL names
# The netlist is flat, so read_vcd finds ports only. Every other net takes
# the activity that the VCD gives to one of the names it had in the RTL.
set annotated {}
set activity_file [open $::env(ACTIVITY)]
while {[gets $activity_file line] >= 0} {
    lassign $line name per_second duty
    set net [get_nets -quiet $name]
    if {[llength $net] != 1} {
        continue
    }
    set net_name [get_full_name $net]
    if {[dict exists $annotated $net_name]} {
        continue
    }
    set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $drivers] != 1} {
        continue
    }
    set_power_activity -pins $drivers -density [expr {$per_second * [sta::time_ui_sta 1.0]}] -duty $duty
    dict set annotated $net_name 1
}
close $activity_file

# Count the order register bits behind the write clock gate
proc clock_sinks {pin} {
    set sinks {}
    set net [get_nets -of_objects $pin]
    foreach load [get_pins -quiet -of_objects $net -filter "direction == input"] {
        set cell [get_cells -of_objects $load]
        set master [get_property $cell ref_name]
        if {[regexp {__(clk)?(buf|inv)_} $master]} {
            set output [get_pins -of_objects $cell -filter "direction == output"]
            lappend sinks {*}[clock_sinks $output]
        } else {
            lappend sinks [get_full_name $cell]
        }
    }
    return $sinks
}
set write_gate [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" order.write_gate*]
if {[llength $write_gate] != 1} {
    error "no integrated clock gate for order.write_gate"
}
set gated_bits [llength [lsearch -all -glob \
    [clock_sinks [get_pins -of_objects $write_gate -filter "direction == output"]] {order.position*}]]

# Count the nets that break the antenna rules
set antenna_nets [check_antennas]

# Report the power
report_power -digits 4 > $::env(REPORT_DIR)/typical.power.rpt
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts "gated_order_bits = $gated_bits"
puts "antenna_nets = $antenna_nets"
puts "vcd_nets = [dict size $annotated]"
puts "nets = [llength [get_nets *]]"
puts "logic_power_uw = [format %.2f [expr {$total * 1e6}]]"
