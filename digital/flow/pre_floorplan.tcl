# Keeps the break-before-make delay cells through every repair step of the flow: OpenROAD's
# repair removes buffers, and these delay cells are buffers by function. The nets on their pins
# are kept too, since the resizer cannot put a buffer in front of a kept pin and stops
# (RSZ-3006) when it tries.
set delay_cells [get_cells -hierarchical -filter "ref_name == sg13g2_dlygate4sd3_1"]
if {[llength $delay_cells] == 0} {
    error "no sg13g2_dlygate4sd3_1 in the synthesised netlist"
}
# The grid's global_connect passes over kept cells, so their supply pins are tied first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch $delay_cells
set delay_nets {}
foreach cell $delay_cells {
    foreach pin [get_pins -of_objects $cell] {
        set net [get_nets -of_objects $pin]
        if {$net ne "" && [lsearch -exact $delay_nets [get_full_name $net]] < 0} {
            lappend delay_nets [get_full_name $net]
            set_dont_touch $net
        }
    }
}
puts "pre_floorplan: set_dont_touch on [llength $delay_cells] delay cells and [llength $delay_nets] nets"
