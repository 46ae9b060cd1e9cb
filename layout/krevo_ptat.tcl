# Krevo PTAT output layout

set cell krevo_ptat
source [file join [file dirname [file normalize [info script]]] block.tcl]
source [file join [file dirname [file normalize [info script]]] resistors.tcl]

# Take the sizes and nets from the schematic's netlist
leaf_devices $cell
set units [resistor_units $netlist rppd]

# Walk the resistor chain from vr
set chain {}
set node vr
while {[llength $chain] < [dict size $units]} {
    set next ""
    dict for {name unit} $units {
        if {[dict get $unit top] eq $node && $name ni $chain} {
            set next $name
            break
        }
    }
    if {$next eq ""} {
        error "layout: the rppd chain breaks at $node after [llength $chain] units"
    }
    lappend chain $next
    set node [dict get $units $next bottom]
}
set widths [lsort -unique [lmap name $chain {dict get $units $name w}]]
set lengths [lsort -unique [lmap name $chain {dict get $units $name l}]]
if {[llength $widths] != 1 || [llength $lengths] != 1} {
    error "layout: the rppd units differ, w $widths and l $lengths"
}
set unit_width [lindex $widths 0]
set unit_length [lindex $lengths 0]
set tail $node

# Group the devices from the left: the cascode bias and the output copy with
# the output diode, the pull-up of no, the output sink under the wide side of
# the pair, then the long NMOS mirror under the diode side. The switched nets
# (pd, pd_b, no, vno) take their risers left of the pair, so that their
# tracks stay out of the stretch where vnt runs, because a wake couples
# their edges into the loop.
set groups [list \
    [dict create n [list [island_of MNV] [island_of MNX] [island_of MCC] [island_of MCO] [island_of MNO] [island_of MNOC] [island_of MSWR]] \
        p [list [island_of MPB] [island_of MSB] [island_of MPD] [island_of MPO] [island_of MSO] [island_of MPOC]] \
        risers {vcn vpc pd vno}] \
    [dict create n {} p [list [island_of MHN]] risers {no pd_b}] \
    [dict create n [list [island_of MO] [island_of MOC] [island_of MSW]] \
        p [list [island_of MP2]] \
        risers [list iptat $tail]] \
    [dict create n [list [island_of MN3] [island_of MN3C] [island_of MN4] [island_of MN4C] [island_of MCN]] \
        p [list [island_of MP1] [island_of MCP]] \
        risers {vpt vnt pdd pdd_b}]]

# Check that every device is drawn
check_drawn $groups $nets

puts "layout: drawing $cell"
load $cell
set block [draw_block $groups {vpt vnt iptat pd pd_b pdd pdd_b}]
set top [dict get $block top]

# Set the resistor field right of the block, clear of its well
set pitch [expr {$unit_width + 0.6}]
set field_x [snap [expr {[dict get $block right] + 2.0}]]
set field_y [snap [expr {($top - $unit_length) / 2.0}]]
set field_top [expr {$field_y + $unit_length}]
set count [llength $chain]
set right [snap [expr {[unit_x $count] + 1.4}]]
if {$field_y < 2.6 || $field_top > $top - 3.2} {
    error "layout: the $unit_length um units do not fit the block's [format %.2f $top] um"
}

# Draw the units, each joined to the next at alternate heads
foreach index [range 0 $count] {
    resistor_unit pres [unit_x $index] $field_y $unit_width $unit_length
}
join_heads 0 [expr {$count - 1}] $unit_width $field_y $field_top

# Run vr from the first top head up to its pin on Metal3
set x1 [unit_x 0]
set x2 [expr {$x1 + $unit_width}]
head_stack [list $x1 $x2] [list $x1 $x2] top $field_top 1.6 2
paint_box m3 $x1 [expr {$field_top + 0.8}] $x2 $top
pin vr m3 $x1 [expr {$top - 0.3}] $x2 $top

# Carry the tail over Metal4 from its riser to the last unit's free head
set last [expr {$count - 1}]
set x1 [unit_x $last]
set x2 [expr {$x1 + $unit_width}]
if {$last % 2} {
    set landing [head_stack [list $x1 $x2] [list $x1 $x2] top $field_top 1.6 3]
} else {
    set landing [head_stack [list $x1 $x2] [list $x1 $x2] bottom $field_y 1.6 3]
}
set riser [dict get $block risers $tail]
set track [dict get $block tracks p $tail]
via3 $riser $track
paint_box m3 [expr {$riser - 0.15}] [expr {$track - 0.3}] [expr {$riser + 0.15}] [expr {$track + 0.3}]
m4_line $riser $x2 $track
paint_box m4 $x1 [expr {min($track, $landing) - 0.15}] $x2 [expr {max($track, $landing) + 0.15}]

# Extend the substrate tie row under the field
lassign [dict get $block vss] vss_low vss_high
ptap_row [expr {[dict get $block right] - 1.0}] $right $vss_low $vss_high

# Label the supplies on their rails and write the GDS
set left [dict get $block left]
pin vss m1 $left $vss_low $right $vss_high
lassign [dict get $block vdd] vdd_low vdd_high
pin vdd m1 [expr {$left + 0.3}] $vdd_low [expr {[dict get $block right] - 0.3}] $vdd_high
set width [expr {$right - $left}]
set height [expr {$top - [dict get $block bottom]}]
puts "layout: $count rppd units of $unit_width by $unit_length um"
puts "layout: $cell is [format %.2f $width] um by [format %.2f $height] um, [format %.0f [expr {$width * $height}]] um2"
gds write $cell.gds

# Add the EXTBlock (111/0) over the field, which Magic leaves out for rppd
set block_box [list [expr {$field_x - 0.18}] [expr {$field_y - 0.61}] \
    [expr {[unit_x $last] + $unit_width + 0.18}] [expr {$field_top + 0.61}]]
exec $env(PYTHON_EXE) -c "
import klayout.db as db
layout = db.Layout()
layout.read('$cell.gds')
layer = layout.layer(111, 0)
layout.top_cell().shapes(layer).insert(db.DBox([join $block_box ,]))
layout.write('$cell.gds')
"
puts "layout: wrote [file normalize $cell.gds]"
quit -noprompt
