# Krevo constant-gm core layout

set cell krevo_core
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Well tie column under a vertical Metal1 strip; its contacts stop 1 um
# short of each end, clear of the tie rows it meets
proc ntap_column {x1 x2 y1 y2} {
    set middle [expr {($x1 + $x2) / 2.0}]
    paint_box m1 $x1 $y1 $x2 $y2
    paint_box nsd [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    paint_box nsc [expr {$middle - 0.08}] [expr {$y1 + 1.0}] [expr {$middle + 0.08}] [expr {$y2 - 1.0}]
}

# Via2 landings in a grid, all on one net
proc via2_grid {xs ys} {
    foreach x $xs {
        foreach y $ys {
            via2 $x $y
        }
    }
}

# Draw one PMOS island with its gate pads below. Each strip runs up to its
# track, or into the rs rail. Live gates get a Via1 on the gate bus and a
# Metal2 bus across them; the end dummies get neither. Returns the fingers'
# dict with the live gate centres added.
proc pmos_island {x edge width strips gates tracks rail} {
    global unit_length
    set middle [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
    set ends {}
    foreach net $strips {
        if {$net eq "rs"} {
            lappend ends $middle
        } else {
            lappend ends [expr {[dict get $tracks $net] + 0.15}]
        }
    }
    set row [fingers p down $edge $x $unit_length $width [lrepeat [llength $gates] bus] $ends]
    foreach net $strips sx [dict get $row regions] {
        if {$net eq "rs"} {
            via1 $sx $middle
        } else {
            via1 $sx [dict get $tracks $net]
        }
    }
    set live {}
    foreach net $gates gx [dict get $row gates] k [range 0 [llength $gates]] {
        if {$k != 0 && $k != [llength $gates] - 1} {
            lappend live $gx
            via1 $gx [dict get $row bus]
        }
    }
    m2_line [lindex $live 0] [lindex $live end] [dict get $row bus]
    dict set row live $live
    return $row
}

# Tie the end dummies' gate pads of an island to its outer strips. LVS
# drops a dummy only when its gate sits on the net of both its strips.
proc strip_ties {row edge} {
    global strip_width unit_length
    set half [expr {$unit_length / 2.0 - 0.12}]
    set regions [dict get $row regions]
    set gates [dict get $row gates]
    m1_box [expr {[lindex $regions 0] - $strip_width / 2.0}] [expr {$edge + 0.1}] \
        [expr {[lindex $gates 0] - $half + 0.1}] [expr {$edge - 0.63}]
    m1_box [expr {[lindex $gates end] + $half - 0.1}] [expr {$edge + 0.1}] \
        [expr {[lindex $regions end] + $strip_width / 2.0}] [expr {$edge - 0.63}]
}

# Tie an end dummy's gate pad to a vdd strip beside it, along the pad band
proc pad_tie {edge gate_x column_x} {
    global pad_near pad_far unit_length
    set half [expr {$unit_length / 2.0 - 0.12}]
    if {$column_x < $gate_x} {
        m1_box $column_x [expr {$edge - $pad_far}] [expr {$gate_x + $half}] [expr {$edge - $pad_near}]
    } else {
        m1_box [expr {$gate_x - $half}] [expr {$edge - $pad_far}] $column_x [expr {$edge - $pad_near}]
    }
}

# Strips and gates of an island of MP2 fingers between two dummies
proc mp2_island {fingers} {
    set strips {rs}
    foreach k [range 0 [expr {$fingers + 1}]] {
        lappend strips [expr {$k % 2 ? "vng" : "rs"}]
    }
    lappend strips rs
    return [list $strips [concat rs [lrepeat $fingers vpgm] rs]]
}

# Take the sizes from the schematic's netlist
set root [file dirname [file dirname [file normalize [info script]]]]
set sizes [device_sizes [file join $root build xschem $cell.spice]]
lassign [unit $sizes {MP1 MP2}] unit_length unit_width
set unit_fingers [dict get $sizes MP1 ng]
if {[dict get $sizes MP2 ng] != 16 * $unit_fingers || $unit_fingers % 2} {
    error "layout: MP2 must be 16 units of MP1's even finger count, got ng [dict get $sizes MP1 ng] and [dict get $sizes MP2 ng]"
}
if {abs($unit_width - [dict get $sizes MP1 w] / $unit_fingers) > 1e-6} {
    error "layout: MP1 fingers of [expr {[dict get $sizes MP1 w] / $unit_fingers}] um are off the 5 nm grid; change its ng"
}
lassign [unit $sizes {MN3 MN4}] mirror_length mirror_width
if {[dict get $sizes MN3 ng] != 6 || [dict get $sizes MN4 ng] != 6} {
    error "layout: the mirror rows draw six fingers each of MN3 and MN4"
}
lassign [unit $sizes {MCP MCN}] clamp_length clamp_width
set pitch [expr {$unit_length + $sd_length}]
set mirror_pitch [expr {$mirror_length + $sd_length}]

# The outer PMOS rows hold six MP2 units each. The middle row holds two
# units, MP1 and two more units, on three islands cut where the source
# changes from rs to vdd; its gaps are sized to keep every gate of the
# array on one pitch, and each holds a well tie column.
set outer_gates [expr {6 * $unit_fingers + 2}]
set row_length [expr {$outer_gates * $pitch + $sd_length}]
set side_gates [expr {2 * $unit_fingers + 2}]
set gap [expr {(($unit_fingers - 4) * $pitch - 2 * $sd_length) / 2.0}]
set mp1_offset [expr {$side_gates * $pitch + $sd_length + $gap}]
set right_offset [expr {$mp1_offset + ($unit_fingers + 2) * $pitch + $sd_length + $gap}]

# Place the well ring and the rows from the left
set ring_left 0.5
set x0 [expr {$ring_left + 2.0}]
set ring_right [expr {$x0 + $row_length + 1.0}]
set strip_x [list apply {{x0 pitch j} {snap [expr {$x0 + 0.19 + $j * $pitch}]}} $x0 $pitch]

# Stack the mirror rows from the bottom edge: vss ties, the lower row's
# tracks, the two rows on one gate bus, the upper row's tracks and ties
set y(vss) {0 0.8}
set y(n1_vpg) 1.4
set y(n1_vng) 2.0
set y(edge_n1) [expr {$y(n1_vng) + 0.5 + $mirror_width}]
set y(edge_n2) [expr {$y(edge_n1) + 1.0}]
set y(n2_vng) [expr {$y(edge_n2) + $mirror_width + 0.5}]
set y(n2_vpg) [expr {$y(n2_vng) + 0.6}]
set y(vss_upper) [list [expr {$y(n2_vpg) + 0.45}] [expr {$y(n2_vpg) + 1.25}]]

# Stack the PMOS rows inside the well ring
set y(well) [expr {[lindex $y(vss_upper) 1] + 0.85}]
set y(vdd_low) [list [expr {$y(well) + 0.3}] [expr {$y(well) + 1.1}]]
set edges {}
set row_tracks {}
set rails {}
set edge [expr {[lindex $y(vdd_low) 1] + 0.95}]
foreach k {1 2 3} {
    lappend edges $edge
    set first [expr {$edge + $unit_width + 0.5}]
    lappend row_tracks [dict create vng $first vpg [expr {$first + 0.6}] vdd [expr {$first + 1.2}]]
    lappend rails [list [expr {$first + 1.65}] [expr {$first + 2.85}]]
    set edge [expr {$first + 3.8}]
}
set y(vdd_high) [list [expr {[lindex $rails end 1] + 0.3}] [expr {[lindex $rails end 1] + 1.1}]]
set y(rs_bar) [list [lindex $y(vdd_high) 0] [expr {[lindex $y(vdd_high) 0] + 1.5}]]
set top [snap [expr {[lindex $y(vdd_high) 1] + 0.5}]]

puts "layout: drawing $cell"
load $cell

# Draw the PMOS rows
set buses {}
set mp1 {}
foreach k {0 1 2} {
    set edge [lindex $edges $k]
    set tracks [lindex $row_tracks $k]
    set rail [lindex $rails $k]
    if {$k != 1} {
        lassign [mp2_island [expr {6 * $unit_fingers}]] strips gates
        set row [pmos_island $x0 $edge $unit_width $strips $gates $tracks $rail]
        strip_ties $row $edge
        lappend buses [dict get $row bus]
    } else {
        lassign [mp2_island [expr {2 * $unit_fingers}]] strips gates
        set left [pmos_island $x0 $edge $unit_width $strips $gates $tracks $rail]
        set right [pmos_island [expr {$x0 + $right_offset}] $edge $unit_width $strips $gates $tracks $rail]

        # MP1 between dummies on vdd, its source strips on the vdd track
        set strips {vdd}
        foreach j [range 0 [expr {$unit_fingers + 1}]] {
            lappend strips [expr {$j % 2 ? "vpg" : "vdd"}]
        }
        lappend strips vdd
        set gates [concat vdd [lrepeat $unit_fingers vpg] vdd]
        set mp1 [pmos_island [expr {$x0 + $mp1_offset}] $edge $unit_width $strips $gates $tracks $rail]

        # Well tie columns in the gaps, on the vdd track
        set columns {}
        foreach a [list $left $mp1] b [list $mp1 $right] {
            set centre [snap [expr {([dict get $a right] + [dict get $b left]) / 2.0}]]
            lappend columns $centre
            m1_box [expr {$centre - 0.6}] [expr {$edge - $pad_far}] [expr {$centre + 0.6}] [expr {[dict get $tracks vdd] + 0.15}]
            paint_box nsd [expr {$centre - 0.4}] $edge [expr {$centre + 0.4}] [expr {$edge + $unit_width}]
            paint_box nsc [expr {$centre - 0.08}] [expr {$edge + 0.17}] [expr {$centre + 0.08}] [expr {$edge + $unit_width - 0.17}]
            via1 $centre [dict get $tracks vdd]
        }
        lassign $columns gap_left gap_right
        strip_ties $left $edge
        strip_ties $right $edge
        pad_tie $edge [lindex [dict get $mp1 gates] 0] [expr {$gap_left + 0.6}]
        pad_tie $edge [lindex [dict get $mp1 gates] end] [expr {$gap_right - 0.6}]
        lappend buses [dict get $left bus]
    }

    # The rs rail on Metal1 and Metal2, the vng track across the row
    paint_box m1 $x0 [lindex $rail 0] [expr {$x0 + $row_length}] [lindex $rail 1]
    paint_box m2 $x0 [lindex $rail 0] [expr {$x0 + $row_length}] [lindex $rail 1]
    m2_line [{*}$strip_x 2] [{*}$strip_x [expr {$outer_gates - 2}]] [dict get $tracks vng]
}
puts "layout: PMOS array of three rows, [format %.2f $row_length] um long"

# Place the clamp MCP right of the ring on the middle row
set tracks [lindex $row_tracks 1]
set edge [lindex $edges 1]
set mcp_x [expr {$ring_right + 2.0}]
set mcp [fingers p down $edge $mcp_x $clamp_length $clamp_width {bus} \
    [list [expr {[dict get $tracks vdd] + 0.15}] [expr {[dict get $tracks vpg] + 0.15}]]]
lassign [dict get $mcp regions] mcp_source mcp_drain
via1 $mcp_source [dict get $tracks vdd]
via1 $mcp_drain [dict get $tracks vpg]
set gate [lindex [dict get $mcp gates] 0]
via1 $gate [dict get $mcp bus]
set pd_b_x [m2_stub $gate [dict get $mcp bus]]
via2 $pd_b_x [dict get $mcp bus]

# Run the middle row's vpg track out to MCP, and its vdd track across the
# ring, which it meets on both sides
set mp1_regions [dict get $mp1 regions]
m2_line [lindex $mp1_regions 0] $mcp_drain [dict get $tracks vpg]
m2_line [expr {$ring_left + 0.5}] $mcp_source [dict get $tracks vdd]
via1 [expr {$ring_left + 0.5}] [dict get $tracks vdd]
via1 [expr {$ring_right + 0.5}] [dict get $tracks vdd]

# Draw the well ring and the well
set ring_top [lindex $y(vdd_high) 1]
ntap_row $ring_left [expr {$ring_right + 1.0}] {*}$y(vdd_low)
ntap_row $ring_left [expr {$ring_right + 1.0}] {*}$y(vdd_high)
ntap_column $ring_left [expr {$ring_left + 1.0}] [lindex $y(vdd_low) 0] $ring_top
ntap_column $ring_right [expr {$ring_right + 1.0}] [lindex $y(vdd_low) 0] $ring_top
set right_edge [snap [expr {$pd_b_x + 1.0}]]
paint_box nwell 0 $y(well) [expr {$right_edge - 0.2}] [expr {$ring_top + 0.3}]

# Draw the mirror rows, MN3 (A) and MN4 (B) as drain-centred pairs in
# opposite orders, on gates shared across the two rows
set n_x0 [snap [expr {$x0 + ($row_length - (8 * $mirror_pitch + $sd_length)) / 2.0}]]
set n_tracks [dict create n1 [dict create vpg $y(n1_vpg) vng $y(n1_vng)] n2 [dict create vpg $y(n2_vpg) vng $y(n2_vng)]]
set drains {A vpg B vng}
set mirror_spans [dict create]
foreach name {n1 n2} side {up down} order {{A B A} {B A B}} rail_end [list [expr {[lindex $y(vss) 1] - 0.05}] [expr {[lindex $y(vss_upper) 0] + 0.05}]] {
    set sign [expr {$side eq "up" ? -1 : 1}]
    set edge $y(edge_$name)
    set strips {vss vss}
    foreach pair $order {
        lappend strips [dict get $drains $pair] vss
    }
    lappend strips vss
    set ends {}
    foreach net $strips {
        if {$net eq "vss"} {
            lappend ends $rail_end
        } else {
            lappend ends [expr {[dict get $n_tracks $name $net] + $sign * 0.15}]
        }
    }
    set row [fingers n $side $edge $n_x0 $mirror_length $mirror_width [lrepeat 8 bus] $ends]
    foreach net $strips sx [dict get $row regions] {
        if {$net ne "vss"} {
            via1 $sx [dict get $n_tracks $name $net]
            span_add mirror_spans "$name $net" $sx
        }
    }

    # Tie the dummies' pads to their outer strips
    set regions [dict get $row regions]
    set gates [dict get $row gates]
    set half [expr {$mirror_length >= 2.3 ? 1.0 : $mirror_length / 2.0 - 0.12}]
    m1_box [expr {[lindex $regions 0] - $strip_width / 2.0}] [expr {$edge + $sign * 0.1}] \
        [expr {[lindex $gates 0] - $half + 0.1}] [expr {$edge - $sign * 0.63}]
    m1_box [expr {[lindex $gates end] + $half - 0.1}] [expr {$edge + $sign * 0.1}] \
        [expr {[lindex $regions end] + $strip_width / 2.0}] [expr {$edge - $sign * 0.63}]
}
set mirror_bus [dict get $row bus]
set live [lrange [dict get $row gates] 1 end-1]
foreach gx $live {
    via1 $gx $mirror_bus
}
m2_line [lindex $live 0] [lindex $live end] $mirror_bus
set mirror_right [dict get $row right]
puts "layout: mirror rows of 8 gates, [format %.2f [row_length $row]] um long"

# Place the clamp MCN right of the mirror rows, its drain on the lower vng track
set mcn_x [expr {$mirror_right + 1.0}]
set mcn [fingers n up $y(edge_n1) $mcn_x $clamp_length $clamp_width {bus} \
    [list [expr {[lindex $y(vss) 1] - 0.05}] [expr {$y(n1_vng) - 0.15}]]]
set mcn_drain [lindex [dict get $mcn regions] 1]
via1 $mcn_drain $y(n1_vng)
span_add mirror_spans "n1 vng" $mcn_drain
set gate [lindex [dict get $mcn gates] 0]
via1 $gate [dict get $mcn bus]
set pd_x [m2_stub $gate [dict get $mcn bus]]
via2 $pd_x [dict get $mcn bus]

# Draw the substrate tie rails, joined at the left edge
ptap_row 0 $right_edge {*}$y(vss)
ptap_row 0 [expr {$mcn_x + 1.0}] {*}$y(vss_upper)
m1_box 0 0 1.0 [lindex $y(vss_upper) 1]

# Choose the riser places. Each sits on a source strip of the rows it
# crosses, so that no Via2 lands on a Via1 of its own net.
set vpgm_left [{*}$strip_x 3]
set vpgm_right [{*}$strip_x [expr {$outer_gates - 3}]]
set vng_x [{*}$strip_x [expr {2 * $unit_fingers + 3}]]
set vpg_x [lindex $mp1_regions [expr {($unit_fingers / 2) | 1}]]
foreach net {vng vpg} x [list $vng_x $vpg_x] {
    foreach name {n1 n2} {
        span_add mirror_spans "$name $net" $x
    }
}
dict for {key span} $mirror_spans {
    lassign $key name net
    m2_line {*}$span [dict get $n_tracks $name $net]
}

# Draw the risers, each with its pin at the bottom edge
set stops [dict create]
dict set stops vpgm [list $vpgm_left $buses]
dict set stops vng [list $vng_x [concat $y(n1_vng) $mirror_bus $y(n2_vng) [lmap tracks $row_tracks {dict get $tracks vng}]]]
dict set stops vpg [list $vpg_x [list $y(n1_vpg) $y(n2_vpg) [dict get $mp1 bus] [dict get [lindex $row_tracks 1] vpg]]]
dict set stops pd [list $pd_x [list [dict get $mcn bus]]]
dict set stops pd_b [list $pd_b_x [list [dict get $mcp bus]]]
dict for {net stop} $stops {
    lassign $stop x ys
    foreach level $ys {
        via2 $x $level
    }
    m3_line $x 0.15 [tcl::mathfunc::max {*}$ys]
    pin $net m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
}

# Join the right halves of the gate buses
foreach level $buses {
    via2 $vpgm_right $level
}
m3_line $vpgm_right [lindex $buses 0] [lindex $buses end]

# Join the rs rails with wide Metal3 straps on drain strips, which carry
# no Via1 on the rail, up to a bar along the top edge
set straps {}
foreach j [list 6 [expr {2 * $unit_fingers}] [expr {4 * $unit_fingers + 2}] [expr {$outer_gates - 6}]] {
    set x [{*}$strip_x $j]
    lappend straps $x
    paint_box m3 [expr {$x - 1.0}] [lindex $rails 0 0] [expr {$x + 1.0}] [lindex $y(rs_bar) 1]
    foreach rail $rails {
        set middle [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
        via2_grid [list [expr {$x - 0.4}] [expr {$x + 0.4}]] [list [expr {$middle - 0.3}] [expr {$middle + 0.3}]]
    }
}
pin rs m3 [expr {[lindex $straps 0] - 1.0}] [lindex $y(rs_bar) 0] [expr {[lindex $straps end] + 1.0}] [lindex $y(rs_bar) 1]

# Label the supplies on their rails
pin vss m1 0 [lindex $y(vss) 0] $right_edge [lindex $y(vss) 1]
pin vdd m1 $ring_left [lindex $y(vdd_high) 0] [expr {$ring_right + 1.0}] [lindex $y(vdd_high) 1]

# Write the GDS
set top [expr {max($top, [lindex $y(rs_bar) 1])}]
puts "layout: $cell is [format %.2f $right_edge] um by [format %.2f $top] um, [format %.0f [expr {$right_edge * $top}]] um2"
gds write $cell.gds
puts "layout: wrote [file normalize $cell.gds]"
quit -noprompt
