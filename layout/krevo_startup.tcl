# Krevo start-up injector layout

set cell krevo_startup
source [file join [file dirname [file normalize [info script]]] block.tcl]

# Take the sizes and nets from the schematic's netlist
leaf_devices $cell

# One group: the sense copy, the clamp and the injector in the NMOS row, the
# long pull-up over the sense copy
set groups [list \
    [dict create n [list [island_of MS] [island_of MCL] [island_of MINJ]] p [list [island_of MPU]] \
        risers {sn vng pd inj}]]

# Check that every device is drawn
check_drawn $groups $nets

puts "layout: drawing $cell"
load $cell
set block [draw_block $groups {vng pd inj}]

finish_block $cell $block
