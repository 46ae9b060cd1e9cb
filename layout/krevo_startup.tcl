# Krevo start-up injector layout

set cell krevo_startup
source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] block.tcl]

# Contact pad of a narrow device, and its space to the gate (Gat.d)
set pad_size 0.30
set pad_gap 0.07

# The start-up cell replaces the shared island_of, island_shape and
# draw_block with its own, which also draw the 0.15 um pull-up.

# One device on its own diffusion, its strips alternating source and drain.
# A finger too narrow for a contact gets a contact pad on each region, which
# makes the regions longer and the diffusion taller.
proc island_of {device} {
    global sizes nets sd_length pad_size pad_gap
    set net [dict get $nets $device]
    set count [dict get $sizes $device ng]
    set width [finger_width $device]
    set strips {}
    foreach k [range 0 [expr {$count + 1}]] {
        lappend strips [dict get $net [expr {$k % 2 ? "drain" : "source"}]]
    }
    if {$width < $pad_size} {
        set sd [expr {$pad_size + 2 * $pad_gap}]
        set height $pad_size
    } else {
        set sd $sd_length
        set height $width
    }
    return [dict create kind [dict get $net kind] l [dict get $sizes $device l] \
        w $width sd $sd height $height strips $strips gates [lrepeat $count [dict get $net gate]] \
        devices [list $device]]
}

# Work out an island's strip and gate centres from its left end, and a place
# for its gate jumper that keeps Via2 off every Via1 of the gate net
proc island_shape {island x0} {
    set l [dict get $island l]
    set sd [dict get $island sd]
    set pitch [expr {$l + $sd}]
    set count [llength [dict get $island gates]]
    set strips {}
    foreach k [range 0 [expr {$count + 1}]] {
        lappend strips [snap [expr {$x0 + $k * $pitch + $sd / 2.0}]]
    }
    set gates {}
    foreach k [range 0 $count] {
        lappend gates [snap [expr {$x0 + $sd + $k * $pitch + $l / 2.0}]]
    }
    set gate_net [lindex [dict get $island gates] 0]
    set avoid $gates
    foreach net [dict get $island strips] x $strips {
        if {$net eq $gate_net} {
            lappend avoid $x
        }
    }
    set middle [snap [expr {([lindex $gates 0] + [lindex $gates end]) / 2.0}]]
    set reach [expr {([lindex $gates end] - [lindex $gates 0]) / 2.0 + 0.6}]
    set jump ""
    for {set offset 0.0} {$offset <= $reach && $jump eq ""} {set offset [expr {$offset + 0.05}]} {
        foreach x [list [snap [expr {$middle + $offset}]] [snap [expr {$middle - $offset}]]] {
            set clear 1
            foreach other $avoid {
                if {abs($x - $other) < 0.3} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                set jump $x
                break
            }
        }
    }
    if {$jump eq ""} {
        error "island_shape: no place for the gate jumper of [dict get $island devices]"
    }
    return [dict create left $x0 right [snap [expr {$x0 + $count * $pitch + $sd}]] \
        strips $strips gates $gates jump $jump]
}

# Draw one gate with its contact pad, as the fingers procedure does
proc gate_with_pad {out gx length far} {
    set centre [expr {$gx + $length / 2.0}]
    if {$length >= 0.3} {
        set half [expr {$length >= 2.3 ? 1.0 : $length / 2.0 - 0.12}]
        paint_box poly $gx $far [expr {$gx + $length}] [{*}$out 0.65]
        paint_box pc [expr {$centre - $half + 0.05}] [{*}$out 0.42] [expr {$centre + $half - 0.05}] [{*}$out 0.58]
        m1_box [expr {$centre - $half}] [{*}$out $::pad_near] [expr {$centre + $half}] [{*}$out $::pad_far]
    } else {
        paint_box poly $gx $far [expr {$gx + $length}] [{*}$out 0.27]
        paint_box poly [expr {$centre - 0.15}] [{*}$out 0.27] [expr {$centre + 0.15}] [{*}$out 0.65]
        paint_box pc [expr {$centre - 0.08}] [{*}$out 0.42] [expr {$centre + 0.08}] [{*}$out 0.58]
        m1_box [expr {$centre - 0.13}] [{*}$out 0.33] [expr {$centre + 0.13}] [{*}$out 0.78]
    }
    return $centre
}

# Draw a row of narrow gates on one diffusion, with a square contact pad on
# each region that stands 0.07 um off the gates (Gat.d) and grows away from
# the gate side. Takes the arguments of fingers, with every gate on its bus.
proc narrow_fingers {kind side edge x0 length width gates ends} {
    global strip_width gate_via pad_size pad_gap
    set count [llength $gates]
    if {[llength $ends] != $count + 1} {
        error "narrow_fingers: $count gates need [expr {$count + 1}] region ends, got [llength $ends]"
    }
    if {$kind eq "n"} {
        lassign {ndiff ndc} diffusion contact
    } else {
        lassign {pdiff pdc} diffusion contact
    }
    set sign [expr {$side eq "down" ? -1 : 1}]
    set out [list apply {{edge sign distance} {expr {$edge + $sign * $distance}}} $edge $sign]
    if {$side eq "down"} {
        lassign [list $edge [expr {$edge + $width}]] low high
        lassign [list $edge [expr {$edge + $pad_size}]] pad_low pad_high
    } else {
        lassign [list [expr {$edge - $width}] $edge] low high
        lassign [list [expr {$edge - $pad_size}] $edge] pad_low pad_high
    }

    set sd [expr {$pad_size + 2 * $pad_gap}]
    set pitch [expr {$length + $sd}]
    set right [expr {$x0 + $count * $pitch + $sd}]
    paint_box $diffusion [expr {$x0 + $pad_gap}] $low [expr {$right - $pad_gap}] $high

    # Gates, capped 0.18 um past the narrow diffusion
    set far [expr {$side eq "down" ? $high + 0.18 : $low - 0.18}]
    set centres {}
    foreach k [range 0 $count] {
        lappend centres [gate_with_pad $out [expr {$x0 + $sd + $k * $pitch}] $length $far]
    }

    # Contact pads, each strip run out to its end
    set regions {}
    foreach end $ends k [range 0 [expr {$count + 1}]] {
        set centre [expr {$x0 + $k * $pitch + $sd / 2.0}]
        lappend regions $centre
        set half [expr {$pad_size / 2.0}]
        paint_box $diffusion [expr {$centre - $half}] $pad_low [expr {$centre + $half}] $pad_high
        paint_box $contact [expr {$centre - 0.08}] [expr {$pad_low + 0.07}] [expr {$centre + 0.08}] [expr {$pad_high - 0.07}]
        set bottom [expr {min($pad_low + 0.02, $end)}]
        set upper [expr {max($pad_high - 0.02, $end)}]
        m1_box [expr {$centre - $strip_width / 2.0}] $bottom [expr {$centre + $strip_width / 2.0}] $upper
    }

    return [dict create regions $regions gates $centres bus [snap [{*}$out $gate_via]] \
        left $x0 right $right low $pad_low high $pad_high]
}

# Draw a block of an NMOS row over a vss rail and a PMOS row under a vdd rail,
# with the gate pads of both rows facing each other in the middle and a
# channel of Metal2 tracks between each row and its rail. Each group places
# its islands from the left and then its risers, which join a net's tracks
# on Metal3 and take pins to the top edge.
proc draw_block {groups pins {x0 0} {y0 0}} {
    set rails {n vss p vdd}

    # Place the islands and risers from the left
    set x [expr {$x0 + 1.0}]
    set placed {}
    set riser_x [dict create]
    foreach group $groups {
        set right $x
        foreach kind {n p} {
            set at $x
            foreach island [dict get $group $kind] {
                set shape [island_shape $island $at]
                lappend placed [list $kind $island $shape]
                set at [expr {[dict get $shape right] + 0.8}]
                set right [expr {max($right, [dict get $shape right])}]
            }
        }
        set at [expr {$right + 0.9}]
        foreach net [dict get $group risers] {
            dict set riser_x $net [snap $at]
            set at [expr {$at + 0.6}]
        }
        set x [expr {$at + 0.3}]
    }
    set x1 [snap [expr {$x + 0.7}]]

    # Collect each channel's uses of every net that is not its rail
    set uses [dict create n [dict create] p [dict create]]
    foreach item $placed {
        lassign $item kind island shape
        set rail [dict get $rails $kind]
        set found [dict get $uses $kind]
        foreach net [dict get $island strips] sx [dict get $shape strips] {
            if {$net ne $rail} {
                dict lappend found $net $sx
            }
        }
        set gate [lindex [dict get $island gates] 0]
        if {$gate eq $rail} {
            error "draw_block: [dict get $island devices] has its gate on the rail $rail"
        }
        dict lappend found $gate [dict get $shape jump]
        dict set uses $kind $found
    }

    # Every net seen in both channels, and every pin, needs a riser
    foreach net [lsort -unique [concat [dict keys [dict get $uses n]] [dict keys [dict get $uses p]]]] {
        set both [expr {[dict exists $uses n $net] && [dict exists $uses p $net]}]
        if {($both || $net in $pins) && ![dict exists $riser_x $net]} {
            error "draw_block: net $net needs a riser in one of the groups"
        }
    }

    # Pack each channel's tracks over the spans, risers included
    set track [dict create]
    set counts [dict create]
    set spans [dict create n [dict create] p [dict create]]
    foreach kind {n p} {
        set found [dict create]
        dict for {net xs} [dict get $uses $kind] {
            if {[dict exists $riser_x $net]} {
                lappend xs [dict get $riser_x $net]
            }
            set low [tcl::mathfunc::min {*}$xs]
            set high [expr {max([tcl::mathfunc::max {*}$xs], $low + 0.3)}]
            dict set found $net [list $low $high]
        }
        lassign [pack_tracks $found] rows count
        dict set track $kind $rows
        dict set counts $kind $count
        dict set spans $kind $found
    }

    # Stack the block from its bottom edge
    set tallest [dict create n 0 p 0]
    foreach item $placed {
        lassign $item kind island
        dict set tallest $kind [expr {max([dict get $tallest $kind], [dict get $island height])}]
    }
    set y(vss) [list $y0 [expr {$y0 + 0.8}]]
    set y(first_n) [expr {$y0 + 1.4}]
    set y(edge_n) [expr {$y(first_n) + 0.6 * max([dict get $counts n] - 1, 0) + 0.5 + [dict get $tallest n]}]
    set y(edge_p) [expr {$y(edge_n) + 2.0}]
    set y(first_p) [expr {$y(edge_p) + [dict get $tallest p] + 0.5}]
    set y(vdd_low) [expr {$y(first_p) + 0.6 * max([dict get $counts p] - 1, 0) + 0.6}]
    set y(vdd) [list $y(vdd_low) [expr {$y(vdd_low) + 0.8}]]
    set y1 [snap [expr {[lindex $y(vdd) 1] + 0.3}]]
    set track_y [dict create]
    dict for {net row} [dict get $track n] {
        dict set track_y n $net [snap [expr {$y(first_n) + 0.6 * $row}]]
    }
    dict for {net row} [dict get $track p] {
        dict set track_y p $net [snap [expr {$y(first_p) + 0.6 * $row}]]
    }

    # Draw the islands, each strip to its track or rail and the gates to theirs
    foreach item $placed {
        lassign $item kind island shape
        if {$kind eq "n"} {
            lassign [list up $y(edge_n) -1 [expr {[lindex $y(vss) 1] - 0.05}]] side edge sign rail_end
        } else {
            lassign [list down $y(edge_p) 1 [expr {[lindex $y(vdd) 0] + 0.05}]] side edge sign rail_end
        }
        set rail [dict get $rails $kind]
        set ends {}
        foreach net [dict get $island strips] {
            if {$net eq $rail} {
                lappend ends $rail_end
            } else {
                lappend ends [expr {[dict get $track_y $kind $net] + $sign * 0.15}]
            }
        }
        set count [llength [dict get $island gates]]
        set draw [expr {[dict get $island height] > [dict get $island w] ? "narrow_fingers" : "fingers"}]
        set row [$draw $kind $side $edge [dict get $shape left] [dict get $island l] [dict get $island w] \
            [lrepeat $count bus] $ends]
        foreach net [dict get $island strips] sx [dict get $row regions] {
            if {$net ne $rail} {
                via1 $sx [dict get $track_y $kind $net]
            }
        }
        set bus [dict get $row bus]
        set gxs [dict get $row gates]
        foreach gx $gxs {
            via1 $gx $bus
        }
        set jump [dict get $shape jump]
        m2_line [expr {min([lindex $gxs 0], $jump)}] [expr {max([lindex $gxs end], $jump)}] $bus
        jumper $jump $bus [dict get $track_y $kind [lindex [dict get $island gates] 0]]
    }

    # Draw the tracks
    foreach kind {n p} {
        dict for {net span} [dict get $spans $kind] {
            m2_line {*}$span [dict get $track_y $kind $net]
        }
    }

    # Draw the rails and the well
    ptap_row $x0 $x1 {*}$y(vss)
    paint_box nwell $x0 [expr {$y(edge_p) - 0.8}] $x1 $y1
    ntap_row [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] {*}$y(vdd)

    # Draw the risers, those of the pins out to the top edge
    dict for {net rx} $riser_x {
        set stops {}
        foreach kind {n p} {
            if {[dict exists $track_y $kind $net]} {
                lappend stops [dict get $track_y $kind $net]
            }
        }
        foreach stop $stops {
            via2 $rx $stop
        }
        set low [expr {[tcl::mathfunc::min {*}$stops] - 0.15}]
        set high [expr {[tcl::mathfunc::max {*}$stops] + 0.15}]
        if {$net in $pins} {
            set high $y1
            pin $net m3 [expr {$rx - 0.15}] [expr {$y1 - 0.3}] [expr {$rx + 0.15}] $y1
        }
        paint_box m3 [expr {$rx - 0.15}] $low [expr {$rx + 0.15}] $high
    }

    return [dict create left $x0 right $x1 bottom $y0 top $y1 vss $y(vss) vdd $y(vdd) \
        edge_n $y(edge_n) edge_p $y(edge_p) risers $riser_x tracks $track_y]
}

# Take the sizes and nets from the schematic's netlist
set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [file join $root build xschem $cell.spice]
set sizes [device_sizes $netlist]
set nets [device_nets $netlist]

# One group: the sense copy, the clamp and the injector in the NMOS row, the
# long pull-up over the sense copy
set groups [list \
    [dict create n [list [island_of MS] [island_of MCL] [island_of MINJ]] p [list [island_of MPU]] \
        risers {sn vng pd inj}]]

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
set block [draw_block $groups {vng pd inj}]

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
