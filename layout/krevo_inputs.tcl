# Krevo input stages layout

set cell krevo_inputs
source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] block.tcl]

# Take the sizes and nets from the schematic's netlist
set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [file join $root build xschem $cell.spice]
set sizes [device_sizes $netlist]
set nets [device_nets $netlist]

# Groups from the left: the pd_n inverter and its buffer, then the NAND of
# test_en and pd_b and its inverter
set groups [list \
    [dict create n [list [island_of MI1N]] p [list [island_of MI1P]] risers {pd_n pd}] \
    [dict create n [list [island_of MI2N]] p [list [island_of MI2P]] risers {pd_b}] \
    [dict create n [list [island_of MT1N] [island_of MT2N]] p [list [island_of MT1P] [island_of MT2P]] \
        risers {test_en ten_b}] \
    [dict create n [list [island_of MT3N]] p [list [island_of MT3P]] risers {ten}]]

# Check that every device is drawn once
set drawn {}
foreach group $groups {
    foreach island [concat [dict get $group n] [dict get $group p]] {
        lappend drawn {*}[dict get $island devices]
    }
}
if {[lsort $drawn] ne [lsort [dict keys $nets]]} {
    error "layout: the groups draw [lsort $drawn], the netlist holds [lsort [dict keys $nets]]"
}

puts "layout: drawing $cell"
load $cell
set block [draw_block $groups {pd_n test_en pd pd_b ten ten_b}]

# Label the supplies on their rails
pin vss m1 [dict get $block left] [lindex [dict get $block vss] 0] [dict get $block right] [lindex [dict get $block vss] 1]
pin vdd m1 [expr {[dict get $block left] + 0.3}] [lindex [dict get $block vdd] 0] [expr {[dict get $block right] - 0.3}] [lindex [dict get $block vdd] 1]

# Write the GDS
set width [expr {[dict get $block right] - [dict get $block left]}]
set height [expr {[dict get $block top] - [dict get $block bottom]}]
puts "layout: $cell is [format %.2f $width] um by [format %.2f $height] um, [format %.0f [expr {$width * $height}]] um2"
gds write $cell.gds
puts "layout: wrote [file normalize $cell.gds]"
quit -noprompt
