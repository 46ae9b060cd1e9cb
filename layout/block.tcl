# Island and block drawing procedures for the Krevo leaves

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]

# Contact pad of a narrow device, and its space to the gate (Gat.d)
set pad_size 0.30
set pad_gap 0.07

# Take a leaf's device sizes and terminals from its schematic's netlist
proc leaf_devices {cell} {
    global root netlist sizes nets
    set netlist [file join $root build xschem $cell.spice]
    set sizes [device_sizes $netlist]
    set nets [device_nets $netlist]
}

# Read the terminals of each kit MOS in a netlist, by instance name
proc device_nets {netlist} {
    set found [dict create]
    foreach line [netlist_lines $netlist] {
        if {[regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_([np])mos\s} $line \
                -> name drain gate source body kind]} {
            dict set found [string toupper $name] \
                [dict create drain $drain gate $gate source $source body $body kind [string tolower $kind]]
        }
    }
    return $found
}

# Return a device's finger width, which must lie on the 5 nm grid
proc finger_width {device} {
    global sizes
    set size [dict get $sizes $device]
    set width [expr {double([dict get $size w]) / [dict get $size ng]}]
    if {abs($width - [snap $width]) > 1e-6} {
        error "finger_width: $device has fingers of $width um, off the 5 nm grid; change its ng"
    }
    return [snap $width]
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
    lassign [row_layers narrow_fingers $kind $gates $ends] diffusion contact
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

# One device on its own diffusion, its strips alternating source and drain
proc island_of {device} {
    global sizes nets sd_length pad_size pad_gap
    set net [dict get $nets $device]
    set count [dict get $sizes $device ng]
    set width [finger_width $device]
    set strips {}
    foreach k [range 0 [expr {$count + 1}]] {
        lappend strips [dict get $net [expr {$k % 2 ? "drain" : "source"}]]
    }

    # A finger too narrow for a contact gets a contact pad on each region,
    # which makes the regions longer and the diffusion taller
    if {$width < $pad_size} {
        set sd [expr {$pad_size + 2 * $pad_gap}]
        set height $pad_size
    } else {
        set sd $sd_length
        set height $width
    }
    return [dict create kind [dict get $net kind] l [dict get $sizes $device l] \
        w $width sd $sd height $height strips $strips gate [dict get $net gate] \
        gates [lrepeat $count [dict get $net gate]] devices [list $device]]
}

# Drain-centred finger pairs in the given order on one gate and source, with
# a dummy finger at each end whose gate and strips are all on the source, so
# that LVS drops it
proc island_pairs {order} {
    global sizes nets
    set first [dict get $nets [lindex $order 0]]
    set gate [dict get $first gate]
    set source [dict get $first source]
    set l [dict get $sizes [lindex $order 0] l]
    set w [finger_width [lindex $order 0]]
    foreach device [lsort -unique $order] {
        set net [dict get $nets $device]
        if {[dict get $net gate] ne $gate || [dict get $net source] ne $source} {
            error "island_pairs: $device does not share gate $gate and source $source"
        }
        if {[dict get $sizes $device l] != $l || [finger_width $device] != $w} {
            error "island_pairs: $device differs in l or finger width from [lindex $order 0]"
        }
        set drawn [expr {2 * [llength [lsearch -all $order $device]]}]
        if {[dict get $sizes $device ng] != $drawn} {
            error "island_pairs: $device has ng=[dict get $sizes $device ng], but the island draws $drawn fingers"
        }
    }
    set strips [list $source $source]
    foreach device $order {
        lappend strips [dict get $nets $device drain] $source
    }
    lappend strips $source
    set gates [concat [list $source] [lrepeat [expr {2 * [llength $order]}] $gate] [list $source]]
    return [dict create kind [dict get $first kind] l $l w $w strips $strips gate $gate \
        gates $gates devices [lsort -unique $order]]
}

# Work out an island's strip and gate centres from its left end, and a place
# for its gate jumper that keeps Via2 off every Via1 of the gate net
proc island_shape {island x0} {
    global sd_length
    set sd [expr {[dict exists $island sd] ? [dict get $island sd] : $sd_length}]
    set l [dict get $island l]
    set pitch [expr {$l + $sd}]
    set count [llength [dict get $island gates]]
    set strips {}
    foreach k [range 0 [expr {$count + 1}]] {
        lappend strips [snap [expr {$x0 + $k * $pitch + $sd / 2.0}]]
    }
    set gates {}
    set live {}
    set gate_net [dict get $island gate]
    foreach k [range 0 $count] net [dict get $island gates] {
        set x [snap [expr {$x0 + $sd + $k * $pitch + $l / 2.0}]]
        lappend gates $x
        if {$net eq $gate_net} {
            lappend live $x
        } elseif {$k != 0 && $k != $count - 1 || $net ne [lindex [dict get $island strips] [expr {$k ? $k + 1 : 0}]]} {
            error "island_shape: only an end finger of [dict get $island devices] can tie its gate to its outer strip"
        }
    }
    set avoid $gates
    foreach net [dict get $island strips] x $strips {
        if {$net eq $gate_net} {
            lappend avoid $x
        }
    }
    set middle [snap [expr {([lindex $live 0] + [lindex $live end]) / 2.0}]]
    set reach [expr {([lindex $live end] - [lindex $live 0]) / 2.0 + 0.6}]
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
        strips $strips gates $gates live $live jump $jump]
}

# Pack nets onto tracks, left edge first, keeping 0.6 um between spans
proc pack_tracks {spans} {
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]]
    set ends {}
    set found [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] low high
        set placed -1
        foreach end $ends index [range 0 [llength $ends]] {
            if {$low > $end + 0.6} {
                set placed $index
                break
            }
        }
        if {$placed < 0} {
            set placed [llength $ends]
            lappend ends $high
        } else {
            lset ends $placed $high
        }
        dict set found $net $placed
    }
    return [list $found [llength $ends]]
}

# Draw a block of an NMOS row over a vss rail and a PMOS row under a vdd rail,
# with the gate pads of both rows facing each other in the middle and a
# channel of Metal2 tracks between each row and its rail. Each group places
# its islands from the left and then its risers, which join a net's tracks
# on Metal3 and take pins to the chosen edge.
proc draw_block {groups pins {pin_edge top} {x0 0} {y0 0}} {
    global sd_length strip_width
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
        set gate [dict get $island gate]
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
        set height [expr {[dict exists $island height] ? [dict get $island height] : [dict get $island w]}]
        dict set tallest $kind [expr {max([dict get $tallest $kind], $height)}]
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
        set draw fingers
        if {[dict exists $island height] && [dict get $island height] > [dict get $island w]} {
            set draw narrow_fingers
        }
        set row [$draw $kind $side $edge [dict get $shape left] [dict get $island l] [dict get $island w] \
            [lrepeat $count bus] $ends]
        foreach net [dict get $island strips] sx [dict get $row regions] {
            if {$net ne $rail} {
                via1 $sx [dict get $track_y $kind $net]
            }
        }
        set bus [dict get $row bus]
        set live [dict get $shape live]
        foreach gx $live {
            via1 $gx $bus
        }
        set jump [dict get $shape jump]
        m2_line [expr {min([lindex $live 0], $jump)}] [expr {max([lindex $live end], $jump)}] $bus
        jumper $jump $bus [dict get $track_y $kind [dict get $island gate]]

        # Tie a dummy's gate pad to its outer strip across the pad band
        set l [dict get $island l]
        set half [expr {$l < 0.3 ? 0.13 : ($l >= 2.3 ? 1.0 : $l / 2.0 - 0.12)}]
        foreach net [dict get $island gates] gx [dict get $row gates] k [range 0 $count] {
            if {$net eq [dict get $island gate]} {
                continue
            }
            if {$k == 0} {
                set sx [lindex [dict get $row regions] 0]
                m1_box [expr {$sx - $strip_width / 2.0}] [expr {$edge + $sign * 0.1}] \
                    [expr {$gx - $half + 0.1}] [expr {$edge - $sign * 0.63}]
            } else {
                set sx [lindex [dict get $row regions] end]
                m1_box [expr {$gx + $half - 0.1}] [expr {$edge + $sign * 0.1}] \
                    [expr {$sx + $strip_width / 2.0}] [expr {$edge - $sign * 0.63}]
            }
        }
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

    # Draw the risers, those of the pins out to the edge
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
            if {$pin_edge eq "top"} {
                set high $y1
                pin $net m3 [expr {$rx - 0.15}] [expr {$y1 - 0.3}] [expr {$rx + 0.15}] $y1
            } else {
                set low $y0
                pin $net m3 [expr {$rx - 0.15}] $y0 [expr {$rx + 0.15}] [expr {$y0 + 0.3}]
            }
        }
        paint_box m3 [expr {$rx - 0.15}] $low [expr {$rx + 0.15}] $high
    }

    return [dict create left $x0 right $x1 bottom $y0 top $y1 vss $y(vss) vdd $y(vdd) \
        edge_n $y(edge_n) edge_p $y(edge_p) risers $riser_x tracks $track_y]
}

# One device split over islands of given finger widths, for a device whose
# own finger width is off the 5 nm grid. Each item is {fingers width}.
proc islands_split {device parts} {
    global sizes nets
    set net [dict get $nets $device]
    set total 0.0
    set count 0
    set found {}
    foreach part $parts {
        lassign $part fingers width
        set strips {}
        foreach k [range 0 [expr {$fingers + 1}]] {
            lappend strips [dict get $net [expr {$k % 2 ? "drain" : "source"}]]
        }
        lappend found [dict create kind [dict get $net kind] l [dict get $sizes $device l] w $width \
            strips $strips gate [dict get $net gate] gates [lrepeat $fingers [dict get $net gate]] \
            devices [list $device]]
        set total [expr {$total + $fingers * $width}]
        incr count $fingers
    }
    if {abs($total - [dict get $sizes $device w]) > 1e-6 || $count != [dict get $sizes $device ng]} {
        error "islands_split: $parts draws $count fingers and $total um of $device"
    }
    return $found
}

# Check that the groups draw every device of the netlist. A device split over
# islands appears more than once, so split cells pass split 1.
proc check_drawn {groups nets {split 0}} {
    set drawn {}
    foreach group $groups {
        foreach island [concat [dict get $group n] [dict get $group p]] {
            lappend drawn {*}[dict get $island devices]
        }
    }
    set found [expr {$split ? [lsort -unique $drawn] : [lsort $drawn]}]
    if {$found ne [lsort [dict keys $nets]]} {
        error "layout: the groups draw $found, the netlist holds [lsort [dict keys $nets]]"
    }
}

# Label a block's supplies on their rails, write its GDS and leave Magic
proc finish_block {cell block} {
    set left [dict get $block left]
    set right [dict get $block right]
    pin vss m1 $left [lindex [dict get $block vss] 0] $right [lindex [dict get $block vss] 1]
    pin vdd m1 [expr {$left + 0.3}] [lindex [dict get $block vdd] 0] [expr {$right - 0.3}] [lindex [dict get $block vdd] 1]

    set width [expr {$right - $left}]
    set height [expr {[dict get $block top] - [dict get $block bottom]}]
    puts "layout: $cell is [format %.2f $width] um by [format %.2f $height] um, [format %.0f [expr {$width * $height}]] um2"
    gds write $cell.gds
    puts "layout: wrote [file normalize $cell.gds]"
    quit -noprompt
}
