# Krevo input stages layout

set cell krevo_inputs
source [file join [file dirname [file normalize [info script]]] block.tcl]

# Take the sizes and nets from the schematic's netlist
leaf_devices $cell

# Groups from the left: the pd_n inverter and its buffer, the NAND of
# test_en and pd_b and its inverter, then the standby inverter, the NAND of
# pd and sb_b and its inverter
set groups [list \
    [dict create n [list [island_of MI1N]] p [list [island_of MI1P]] risers {pd_n pd}] \
    [dict create n [list [island_of MI2N]] p [list [island_of MI2P]] risers {pd_b}] \
    [dict create n [list [island_of MT1N] [island_of MT2N]] p [list [island_of MT1P] [island_of MT2P]] \
        risers {test_en ten_b}] \
    [dict create n [list [island_of MT3N]] p [list [island_of MT3P]] risers {ten}] \
    [dict create n [list [island_of MB1N]] p [list [island_of MB1P]] risers {standby sb_b}] \
    [dict create n [list [island_of MD1N] [island_of MD2N]] p [list [island_of MD1P] [island_of MD2P]] \
        risers {pdd_b}] \
    [dict create n [list [island_of MD3N]] p [list [island_of MD3P]] risers {pdd}]]

# Check that every device is drawn
check_drawn $groups $nets

puts "layout: drawing $cell"
load $cell
set block [draw_block $groups {pd_n standby test_en pd pd_b pdd pdd_b ten ten_b}]

finish_block $cell $block
