# Krevo trim array layout

set cell krevo_rtrim
source [file join [file dirname [file normalize [info script]]] block.tcl]
source [file join [file dirname [file normalize [info script]]] resistors.tcl]

# Substrate tie column under a Metal1 strip, the twin of ptap_row
proc ptap_column {x1 x2 y1 y2} {
    set middle [expr {($x1 + $x2) / 2.0}]
    paint_box m1 $x1 $y1 $x2 $y2
    paint_box psd [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    paint_box psc [expr {$middle - 0.08}] [expr {$y1 + 0.17}] [expr {$middle + 0.08}] [expr {$y2 - 0.17}]
}

# Draw a switch as two rows of fingers whose strips cross a channel between
# them, the source bus low in the channel and the drain bus high. The lower
# row has its gate pads below, the upper row above.
proc switch_pair {device x0 base} {
    global sizes nets bus_width
    set l [dict get $sizes $device l]
    set w [finger_width $device]
    set count [dict get $sizes $device ng]
    if {$count % 2} {
        error "switch_pair: $device has an odd ng=$count"
    }
    set half [expr {$count / 2}]
    set bottom [expr {$base + 1.9}]
    set channel [expr {$bottom + $w}]
    set source [list [expr {$channel + 0.3}] [expr {$channel + 0.3 + $bus_width}]]
    set drain [list [expr {[lindex $source 1] + 0.4}] [expr {[lindex $source 1] + 0.4 + $bus_width}]]
    set upper [expr {[lindex $drain 1] + 0.3}]
    set top [expr {$upper + $w}]

    # Rows, the lower row's strips run over the channel into the upper row
    set low_row [fingers p down $bottom $x0 $l $w [lrepeat $half bus] [lrepeat [expr {$half + 1}] [expr {$upper + 0.02}]]]
    set high_row [fingers p up $top $x0 $l $w [lrepeat $half bus] [lrepeat [expr {$half + 1}] ""]]
    set right [dict get $low_row right]

    # Buses, with two Via1 cuts on each strip
    paint_box m2 $x0 [lindex $source 0] $right [lindex $source 1]
    paint_box m2 $x0 [lindex $drain 0] $right [lindex $drain 1]
    foreach x [dict get $low_row regions] index [range 0 [expr {$half + 1}]] {
        lassign [expr {$index % 2 ? $drain : $source}] y1 y2
        via1 $x [expr {$y1 + 0.4}]
        via1 $x [expr {$y2 - 0.4}]
    }

    # Gate buses
    foreach row [list $low_row $high_row] {
        foreach x [dict get $row gates] {
            via1 $x [dict get $row bus]
        }
        m2_line [lindex [dict get $row gates] 0] [lindex [dict get $row gates] end] [dict get $row bus]
    }
    set buses [dict create [dict get $nets $device source] $source [dict get $nets $device drain] $drain]
    return [dict create left $x0 right $right top $top buses $buses gate_end [lindex [dict get $low_row gates] end] \
        gate_buses [list [dict get $low_row bus] [dict get $high_row bus]] \
        channel [list [lindex $source 0] [lindex $drain 1]]]
}

# Take the sizes and nets from the schematic's netlist
leaf_devices $cell
set units [resistor_units $netlist rsil]

# Check the array against the netlist: segments from vdd, R0, two dummies
set segments {4 16 3 8 2 4 1 2 0 1}
set base_units 83
set names [dict keys $units]
set widths [lsort -unique [lmap name $names {dict get $units $name w}]]
set lengths [lsort -unique [lmap name $names {dict get $units $name l}]]
if {[llength $widths] != 1 || [llength $lengths] != 1} {
    error "layout: the rsil units differ, w $widths and l $lengths"
}
foreach {bit count} $segments {
    if {[llength [lsearch -all -regexp $names "^RU${bit}_\\d+$"]] != $count} {
        error "layout: segment $bit of the netlist is not $count units"
    }
}
if {[llength [lsearch -all -regexp $names {^RB\d+$}]] != $base_units
        || [llength [lsearch -all -regexp $names {^RD\d+$}]] != 2} {
    error "layout: the netlist does not hold $base_units units of R0 and two dummies"
}

# Walk the chain in row order: unit 0 is a dummy, then the segments and R0.
# Each node lies at the bottom head after an even count and at the top
# after an odd one.
set chain {}
foreach {bit count} $segments {
    foreach k [range 0 $count] {
        lappend chain RU${bit}_$k
    }
}
foreach k [range 0 $base_units] {
    lappend chain RB$k
}
set last [llength $chain]
set node_after [dict create 0 [dict get $units [lindex $chain 0] top]]
foreach name $chain index [range 1 [expr {$last + 1}]] {
    dict set node_after $index [dict get $units $name bottom]
    if {$index > 1 && [dict get $units $name top] ne [dict get $node_after [expr {$index - 1}]]} {
        error "layout: $name does not follow unit [expr {$index - 1}] in the chain"
    }
}

# Find the switch taps, each as its count of units from vdd
set taps [dict create]
set position 0
foreach {bit count} $segments {
    set device MS$bit
    if {[dict get $nets $device source] ne [dict get $node_after $position]
            || [dict get $nets $device drain] ne [dict get $node_after [expr {$position + $count}]]} {
        error "layout: $device does not short segment $bit"
    }
    dict set taps [dict get $node_after $position] $position
    incr position $count
}
dict set taps [dict get $node_after $position] $position
dict set taps [dict get $node_after $last] $last

# Set the field's grid
set unit_width [lindex $widths 0]
set unit_length [lindex $lengths 0]
set pitch 1.6
set field_x 2.0
set depth 4.0
set field_right [expr {[unit_x [expr {$last + 1}]] + $unit_width}]

# Take each tap's neck, the head that joins its two units
set necks [dict create]
dict for {net position} $taps {
    dict set necks $net [list [unit_x $position] [expr {[unit_x [expr {$position + 1}]] + $unit_width}]]
}

# List the switch nets from vdd to sb, each pair's source before its drain
set switch_nets [list [dict get $nets MS4 source]]
foreach bit {4 3 2 1 0} {
    lappend switch_nets [dict get $nets MS$bit drain]
}

puts "layout: drawing $cell"
load $cell

# Place the switch pairs side by side under the taps, MS4 at the left
set bus_width 1.6
set switch_x $field_x
set tie_low 0.4
set pairs [dict create]
set x $switch_x
foreach bit {4 3 2 1 0} {
    set pair [switch_pair MS$bit $x $tie_low]
    dict set pairs $bit $pair
    set x [expr {[dict get $pair right] + 1.2}]
}
set switch_right [dict get $pairs 0 right]

# Join each pair's two gate buses with a Metal2 column in the gap to its right
foreach bit {4 3 2 1 0} {
    set x [snap [expr {[dict get $pairs $bit right] + 0.55}]]
    lassign [dict get $pairs $bit gate_buses] low high
    m2_line [dict get $pairs $bit gate_end] $x $low
    m2_line [dict get $pairs $bit gate_end] $x $high
    paint_box m2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    dict set pairs $bit column $x
}

# Draw the well with a tie row under and over the pairs
set tie_rows [list $tie_low [snap [expr {[dict get $pairs 0 top] + 1.1}]]]
foreach y $tie_rows {
    ntap_row [expr {$switch_x - 0.7}] [expr {$switch_right + 0.7}] $y [expr {$y + 0.8}]
}
set well_top [expr {[lindex $tie_rows end] + 1.2}]
paint_box nwell [expr {$switch_x - 1.0}] 0 [expr {$switch_right + 1.0}] $well_top
puts "layout: five switch pairs from [format %.2f $switch_x] to [format %.2f $switch_right] um, [format %.2f $well_top] um high"

# Set the field over the switches
set field_y [snap [expr {$well_top + 1.2 + 1.6 + $depth}]]
set field_top [expr {$field_y + $unit_length}]

# Draw the units side by side, a dummy at each end
foreach index [range 0 [expr {$last + 2}]] {
    resistor_unit nres [unit_x $index] $field_y $unit_width $unit_length
}

# Join the heads along the chain
join_heads 1 $last $unit_width $field_y $field_top
m1_box [unit_x 0] [expr {$field_y - 0.42}] [expr {[unit_x 1] + $unit_width}] [expr {$field_y - 0.14}]

# Plan the risers on Metal3 and Metal4. The switch nets keep one order from
# vdd to sb over the taps and over the pairs, so each level splits the width
# between them at boundaries, with 0.6 um between neighbours. Under the field
# (T) a boundary lies halfway between two necks, at the channel (P) in the
# middle of the pair that the two nets share, and the spread levels step from
# one to the other. sb has its tap on the top heads, so its span runs up
# through the field to a landing over it (Ttop).
set spread 3
set tap_bounds {}
set pair_bounds {}
foreach bit {4 3 2 1 0} a [lrange $switch_nets 0 end-1] b [lrange $switch_nets 1 end] {
    set middle [expr {([dict get $pairs $bit left] + [dict get $pairs $bit right]) / 2.0}]
    lappend pair_bounds $middle
    if {[dict get $taps $a] % 2 == 0 && [dict get $taps $b] % 2 == 0} {
        lappend tap_bounds [expr {([lindex [dict get $necks $a] 1] + [lindex [dict get $necks $b] 0]) / 2.0}]
    } else {
        lappend tap_bounds $middle
    }
}
set order [list Ttop T]
foreach step [range 1 [expr {$spread + 1}]] {
    lappend order S$step
}
lappend order P
set spans [dict create]
foreach level [lrange $order 1 end] step [range 0 [expr {$spread + 2}]] {
    set share [expr {double($step) / ($spread + 1)}]
    set bounds [list [expr {$switch_x - 0.3}]]
    foreach a $tap_bounds b $pair_bounds {
        lappend bounds [snap [expr {(1 - $share) * $a + $share * $b}]]
    }
    lappend bounds [expr {$switch_right + 0.3}]
    foreach net $switch_nets low [lrange $bounds 0 end-1] high [lrange $bounds 1 end] {
        dict set spans $net $level [list [snap [expr {$low + 0.3}]] [snap [expr {$high - 0.3}]]]
    }
}
foreach net $switch_nets {
    lassign [dict get $necks $net] left right
    lassign [dict get $spans $net T] low high
    if {[dict get $taps $net] % 2} {
        dict set spans $net Ttop [list [expr {min($left, $low)}] [expr {max($right, $high)}]]
    } elseif {$left < $low || $right > $high} {
        error "layout: the neck of $net runs out of its riser under the field"
    }
}

# Set the heights of the levels, the spread levels evenly from T down to P
set levels [dict create \
    Ttop [list [expr {$field_top + 0.8}] [expr {$field_top + $depth}]] \
    T [list [expr {$field_y - $depth}] [expr {$field_y - 0.8}]] \
    P [dict get $pairs 0 channel]]
set ceiling [expr {$field_y - $depth}]
set room [expr {$ceiling - [lindex [dict get $levels P] 1] - 0.6 * ($spread + 1)}]
set height [expr {floor($room / $spread / 0.005) * 0.005}]
foreach step [range 1 [expr {$spread + 1}]] {
    set high [snap [expr {$ceiling - 0.6 * $step - $height * ($step - 1)}]]
    dict set levels S$step [list [snap [expr {$high - $height}]] $high]
}

# Check the plan: every level keeps its nets apart
foreach level $order {
    set taken {}
    dict for {net steps} $spans {
        if {[dict exists $steps $level]} {
            lappend taken [list {*}[dict get $steps $level] $net]
        }
    }
    set taken [lsort -real -index 0 $taken]
    foreach a [lrange $taken 0 end-1] b [lrange $taken 1 end] {
        if {[lindex $b 0] - [lindex $a 1] < 0.6 - 1e-6} {
            error "layout: risers [lindex $a 2] and [lindex $b 2] come closer than 0.6 um at $level"
        }
    }
}

# Take each switch tap onto its riser
foreach net $switch_nets {
    if {[dict get $taps $net] % 2} {
        head_stack [dict get $necks $net] [dict get $spans $net Ttop] top $field_top $depth 3
    } else {
        head_stack [dict get $necks $net] [dict get $spans $net T] bottom $field_y $depth 3
    }
}

# Draw the risers level by level, joined across the gaps where the spans
# of one net overlap, and land them on their buses over each pair
foreach net $switch_nets {
    set previous {}
    foreach level $order {
        if {![dict exists $spans $net $level]} {
            continue
        }
        lassign [dict get $spans $net $level] left right
        lassign [dict get $levels $level] y1 y2
        if {$net eq "vdd" && $level eq "P"} {
            set y1 $tie_low
        }
        via_region 3 $left $y1 $right $y2
        if {$previous ne {}} {
            lassign $previous level_above above_left above_right
            set x1 [expr {max($left, $above_left)}]
            set x2 [expr {min($right, $above_right)}]
            if {$x2 - $x1 < 1.0} {
                error "layout: riser $net has no overlap from $level_above to $level"
            }
            via_region 3 $x1 $y2 $x2 [lindex [dict get $levels $level_above] 0]
        }
        set previous [list $level $left $right]
    }
    foreach bit {4 3 2 1 0} {
        if {![dict exists $pairs $bit buses $net]} {
            continue
        }
        set x1 [expr {max($left, [dict get $pairs $bit left])}]
        set x2 [expr {min($right, [dict get $pairs $bit right])}]
        if {$x2 - $x1 < 1.0} {
            error "layout: riser $net covers too little of the MS$bit bus"
        }
        lassign [dict get $pairs $bit buses $net] low high
        via_region 2 $x1 $low $x2 $high
    }

    # Label the tap risers for the switch bench; vdd has its pin on the top rail
    if {$net ne "vdd"} {
        set level [expr {[dict get $taps $net] % 2 ? "Ttop" : "T"}]
        lassign [dict get $spans $net $level] left right
        lassign [dict get $levels $level] y1 y2
        box values ${left}um ${y1}um ${right}um ${y2}um
        label $net c m3
    }
}

# Tie the well rows to the vdd riser
lassign [dict get $spans vdd P] left right
foreach y $tie_rows {
    via_region 1 [expr {$switch_x - 0.7}] [expr {$y + 0.15}] [expr {$right - 0.1}] [expr {$y + 0.65}]
    via_region 2 [expr {$switch_x - 0.7}] [expr {$y + 0.15}] [expr {$right - 0.1}] [expr {$y + 0.65}]
}

# Draw the vdd rail on Metal2 above the ring
set ring_low [list [expr {$field_y - $depth - 1.6}] [expr {$field_y - $depth - 0.6}]]
set ring_high [list [expr {$field_top + $depth + 0.6}] [expr {$field_top + $depth + 1.6}]]
set ring_left [list [expr {$field_x - 2.0}] [expr {$field_x - 1.0}]]
set ring_right [list [expr {$field_right + 1.0}] [expr {$field_right + 2.0}]]
set top_edge [snap [expr {[lindex $ring_high 1] + 1.0}]]
set right_edge [lindex $ring_right 1]
paint_box m2 0 [lindex $ring_high 1] $right_edge $top_edge

# Tie both heads of each dummy to the vdd rail over its body
foreach index [list 0 [expr {$last + 1}]] {
    set span [list [unit_x $index] [expr {[unit_x $index] + $unit_width}]]
    head_stack $span $span top $field_top 2.4 1
    if {$index} {
        head_stack $span $span bottom $field_y 2.4 1
    }
    paint_box m2 {*}[lindex $span 0] [expr {$field_y - 2.4}] [lindex $span 1] $top_edge
}

# Draw a guard ring of substrate ties around the field
ptap_row [lindex $ring_left 0] [lindex $ring_right 1] {*}$ring_low
ptap_row [lindex $ring_left 0] [lindex $ring_right 1] {*}$ring_high
ptap_column {*}$ring_left [lindex $ring_low 0] [lindex $ring_high 1]
ptap_column {*}$ring_right [lindex $ring_low 0] [lindex $ring_high 1]
puts "layout: [expr {$last + 2}] rsil units of $unit_width by $unit_length um, [format %.2f [expr {$field_right - $field_x}]] um long"

# Group the level shifters, one group for each bit and the shared foot last
set shifter_x [snap [expr {$switch_right + 3.0}]]
set groups {}
foreach bit {4 3 2 1 0} {
    lappend groups [dict create \
        n [list [island_of MLI${bit}N] [island_of MLA${bit}N] [island_of MLB${bit}N]] \
        p [list [island_of MLI${bit}P] [island_of MLA${bit}P] [island_of MLB${bit}P] [island_of MLG${bit}P] [island_of MLH${bit}P]] \
        risers [list trim$bit tb$bit g$bit h$bit]]
}
lappend groups [dict create n [list [island_of MLF]] p [list [island_of MLFP]] risers {pd_b foot}]

# Check that every device is drawn
set drawn {MS0 MS1 MS2 MS3 MS4}
foreach group $groups {
    foreach island [concat [dict get $group n] [dict get $group p]] {
        lappend drawn {*}[dict get $island devices]
    }
}
if {[lsort -unique $drawn] ne [lsort [dict keys $nets]]} {
    error "layout: the layout draws [lsort -unique $drawn], the netlist holds [lsort [dict keys $nets]]"
}

# Draw the level shifter block with its pins on the bottom edge
set block [draw_block $groups {trim4 trim3 trim2 trim1 trim0 pd_b} bottom $shifter_x 0]
puts "layout: level shifters from [format %.2f $shifter_x] to [format %.2f [dict get $block right]] um, [format %.2f [dict get $block top]] um high"

# Carry each switch gate from its level shifter over Metal4, low across the
# pairs where the risers leave the lower rows free, to the pair's gate column
foreach bit {0 1 2 3 4} {
    set net g$bit
    set x [dict get $pairs $bit column]
    set y [snap [expr {$tie_low + 3.1 + 0.7 * $bit}]]
    set riser [dict get $block risers $net]
    m3_line $riser [dict get $block tracks p $net] $y
    via3 $riser $y
    m4_line $x $riser $y
    via3 $x $y
    via2 $x $y

    # Stretch the Metal3 landing along the column to meet the Metal3 minimum area
    paint_box m3 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    label $net c m3
}

# Join the shifters' vdd rail to the nearest well tie row on Metal1
lassign [dict get $block vdd] rail_low rail_high
set row [lindex [lsort -real -command {apply {{a b} {
    upvar 1 rail_low target
    expr {abs($a - $target) < abs($b - $target) ? -1 : 1}
}}} $tie_rows] 0]
set jog [expr {$shifter_x - 1.0}]
m1_box [expr {$switch_right + 0.2}] $row [expr {$jog + 0.5}] [expr {$row + 0.5}]
m1_box $jog [expr {min($row, $rail_low)}] [expr {$jog + 0.5}] [expr {max($row + 0.5, $rail_high)}]
m1_box $jog $rail_low [expr {$shifter_x + 0.8}] $rail_high

# Join the shifters' vss rail to the ring down the right edge
m1_box [lindex $ring_right 0] 0 [lindex $ring_right 1] [lindex $ring_low 1]
m1_box [dict get $block right] [lindex [dict get $block vss] 0] [lindex $ring_right 1] [lindex [dict get $block vss] 1]

# Run rs down to the bottom edge
set rs [dict get $node_after $last]
set left [unit_x $last]
set right [expr {$left + $unit_width}]
head_stack [list $left $right] [list $left $right] bottom $field_y $depth 3
via_region 3 $left 0 $right [expr {$field_y - 0.8}]
pin $rs m3 $left 0 $right 0.3

# Label the supplies on their rails
pin vss m1 $shifter_x [lindex [dict get $block vss] 0] [dict get $block right] [lindex [dict get $block vss] 1]
pin vdd m2 0 [expr {$top_edge - 0.8}] $right_edge $top_edge

# Write the GDS
set area [expr {$right_edge * $top_edge}]
puts "layout: $cell is [format %.2f $right_edge] um by [format %.2f $top_edge] um, [format %.0f $area] um2"
gds write $cell.gds
puts "layout: wrote [file normalize $cell.gds]"
quit -noprompt
