# Krevo bias macro top layout

set cell krevo_bias
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here draw.tcl]

# Rows from the bottom, leaves from the left
set rows {
    {xbank xptstart xinputs}
    {xcasgen xptat}
    {xcore xrtrim}
}

# The core's start-up cell sits on the core at the top left of its row. Its
# vng lines up with the core's own vng pin, so both reach one track.
set stacked {xstartup {on xcore dx 1.16}}

# Mirrored left to right, which brings the trim array's rs next to the core
set mirrored {xrtrim}

# Pins taken down over their own leaf on Metal4 to the channel below
set drops {xcore.rs xstartup.vng xstartup.pd xstartup.inj}

# Macro pins on the bottom edge (Metal4, straight down over the leaf) and on
# the top edge (Metal5, over the row above, since the trim array holds Metal4)
set bottom_pins {isink0 isink1 isink2 isink3 isource0 isource1 itest pd_n standby test_en}
set top_pins {trim4 trim3 trim2 trim1 trim0 iptat}

set leaf_gap 2.5
set pitch 0.6
set riser_clear 0.55
set column_clear 0.6
set track_space 0.8

# Supply spines on Metal3 along the left edge, vdd outermost
set vdd_spine 0.5
set vss_spine 2.5
set leaf_left 5.0

# Read the top's instances: name, cell and the net on each port
proc top_instances {file name} {
    set instances [dict create]
    set inside 0
    foreach line [netlist_lines $file] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $keyword]} {
            dict set instances $keyword [dict create cell [lindex $words end] nets [lrange $words 1 end-1]]
        }
    }
    return [list $ports $instances]
}

# Check the floorplan against the netlist
lassign [top_instances [file join $root netlist krevo_bias.spice] $cell] top_ports instances
set placed_names [concat {*}$rows [dict keys $stacked]]
if {[lsort [dict keys $instances]] ne [lsort $placed_names]} {
    error "layout: the top netlist holds [lsort [dict keys $instances]], the floorplan [lsort $placed_names]"
}

# Read each leaf: its extent, whether it holds Metal4, its rails and pins.
# The leaves are read as read-only, so that the GDS written keeps layers
# that Magic would drop, such as a resistor's EXTBlock.
gds readonly true
set leaves [dict create]
set read_cells {}
foreach instance $placed_names {
    set leaf [dict get $instances $instance cell]
    set gds [file join $root build layout $leaf.gds]
    if {![file exists $gds]} {
        error "layout: no leaf layout $gds"
    }
    if {$leaf ni $read_cells} {
        gds read $gds
        lappend read_cells $leaf
    }
    load $leaf
    select top cell
    set bbox [box values]
    select area m4
    set metal4 [expr {[llength [lindex [what -list] 0]] > 0}]
    select clear
    box values 0 0 1 1
    set ports [subckt_ports [file join $root build xschem $leaf.spice] $leaf]
    if {[llength $ports] != [llength [dict get $instances $instance nets]]} {
        error "layout: $instance has [llength [dict get $instances $instance nets]] nets for the [llength $ports] ports of $leaf"
    }
    set pins [dict create]
    foreach port $ports net [dict get $instances $instance nets] {
        if {[catch {findlabel $port}]} {
            error "layout: $leaf has no label $port"
        }
        set found [box values]
        select area
        set layer ""
        foreach entry [lindex [what -list] 1] {
            if {[lindex $entry 0] eq $port} {
                set layer [lindex $entry 1]
            }
        }
        select clear
        if {$layer ni {metal1 metal2 metal3}} {
            error "layout: $leaf labels $port on \"$layer\", not on Metal1 to Metal3"
        }
        dict set pins $port [dict create net $net box $found layer $layer]
    }
    dict set leaves $instance [dict create cell $leaf bbox $bbox pins $pins metal4 $metal4]
}

# Map a leaf box into the macro
proc place_box {instance box} {
    global leaves
    lassign $box x1 y1 x2 y2
    set leaf [dict get $leaves $instance]
    lassign [dict get $leaf origin] dx dy
    if {[dict get $leaf flip]} {
        return [list [expr {$dx - $x2}] [expr {$y1 + $dy}] [expr {$dx - $x1}] [expr {$y2 + $dy}]]
    }
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc place_y {instance y} {
    return [lindex [place_box $instance [list 0 $y 0 $y]] 1]
}

# Place the rows along x, leaving y to the channels
set row_of [dict create]
set macro_right 0.0
foreach row $rows index [range 0 [llength $rows]] {
    set x $leaf_left
    foreach instance $row {
        lassign [dict get $leaves $instance bbox] x1 y1 x2 y2
        set flip [expr {$instance in $mirrored}]
        set dx [snap [expr {$flip ? $x + $x2 : $x - $x1}]]
        dict set leaves $instance flip $flip
        dict set leaves $instance origin [list $dx 0.0]
        dict set row_of $instance $index
        set x [expr {$x + $x2 - $x1}]
        set macro_right [expr {max($macro_right, $x)}]
        set x [expr {$x + $leaf_gap}]
    }
}
dict for {instance where} $stacked {
    set base [dict get $where on]
    lassign [dict get $leaves $instance bbox] x1 y1 x2 y2
    lassign [place_box $base [dict get $leaves $base bbox]] bx1
    dict set leaves $instance flip 0
    dict set leaves $instance origin [list [snap [expr {$bx1 + [dict get $where dx] - $x1}]] 0.0]
    dict set row_of $instance [dict get $row_of $base]
}

# Sort every pin: a rail, a tap onto a supply bus, a macro pin, a drop or a
# riser into the channel above or below its leaf. Channel k lies under row k.
set terminals [dict create]
set edge_pins {}
set rails {}
set occupied {}
proc add_terminal {channel net x kind} {
    global terminals
    dict lappend terminals $channel [list $net $x $kind]
}
foreach instance $placed_names {
    set row [dict get $row_of $instance]
    lassign [place_box $instance [dict get $leaves $instance bbox]] lx1 ly1 lx2 ly2
    dict for {port pin} [dict get $leaves $instance pins] {
        set net [dict get $pin net]
        lassign [place_box $instance [dict get $pin box]] px1 py1 px2 py2
        if {$py2 >= $ly2 - 1.0} {
            set side top
        } elseif {$py1 <= $ly1 + 1.0} {
            set side bottom
        } else {
            error "layout: $instance pin $port lies on neither the top nor the bottom edge"
        }
        set cx [snap [expr {($px1 + $px2) / 2.0}]]
        if {$port in {vdd vss}} {
            lappend rails [list $instance $net $side [dict get $pin layer]]
        } elseif {$net in {vdd vss}} {
            if {$net ne "vdd" || $side ne "top"} {
                error "layout: $instance pin $port on $net has no bus to tap"
            }
            add_terminal [expr {$row + 1}] vdd $cx tap
            dict set leaves $instance taps $port [list $cx $py1 $py2]
        } elseif {$net in $bottom_pins || $net in $top_pins} {
            lappend edge_pins [list $instance $net $side $cx $py1 $py2 $row]
        } elseif {"$instance.$port" in $drops} {
            if {$side ne "top"} {
                error "layout: the drop $instance.$port is not on its leaf's top edge"
            }
            dict set leaves $instance drop $port [list $px1 $px2 $py1 $py2]
        } else {
            set channel [expr {$side eq "top" ? $row + 1 : $row}]
            add_terminal $channel $net $cx [expr {$side eq "top" ? "below" : "above"}]
            set risers [expr {[dict exists $leaves $instance risers] ? [dict get $leaves $instance risers] : {}}]
            dict set leaves $instance risers [linsert $risers end [list $net $cx $side $py1 $py2 $channel]]
        }
    }
}

# Every macro port other than the supplies needs an edge pin
set pinned [lmap item $edge_pins {lindex $item 1}]
foreach port $top_ports {
    if {$port ni {vdd vss} && $port ni $pinned} {
        error "layout: the macro port $port reaches no leaf pin on the bottom or top list"
    }
}

# Metal4 in use, as {x low high} over levels: channel k is level 2k and row
# k is level 2k + 1
proc m4_free {x low high} {
    global occupied column_clear
    foreach item $occupied {
        lassign $item ox olow ohigh
        if {abs($x - $ox) < $column_clear - 1e-6 && $low <= $ohigh && $olow <= $high} {
            return 0
        }
    }
    return 1
}

proc riser_free {channel x net} {
    global terminals riser_clear
    if {![dict exists $terminals $channel]} {
        return 1
    }
    foreach terminal [dict get $terminals $channel] {
        lassign $terminal other ox kind
        set gap [expr {abs($x - $ox)}]
        if {$kind ne "hub" && $gap < $riser_clear - 1e-6 && ($other ne $net || $gap > 1e-6)} {
            return 0
        }
    }
    return 1
}

# Edge pins claim Metal4: bottom ones down through their own row, top ones
# a jog in the channel beside the pin
foreach item $edge_pins {
    lassign $item instance net side cx py1 py2 row
    if {$net in $bottom_pins} {
        if {$side ne "top" || $row != 0} {
            error "layout: bottom pin $net must sit on the top edge of a leaf in the bottom row"
        }
        lappend occupied [list $cx 0 1]
    } else {
        set channel [expr {$side eq "top" ? $row + 1 : $row}]
        lappend occupied [list $cx [expr {2 * $channel}] [expr {2 * $channel}]]
    }
}

# Drops pick an x on their pin, nearest the net's other terminals, clear of
# the risers in the channel below
foreach instance $placed_names {
    if {![dict exists $leaves $instance drop]} {
        continue
    }
    set row [dict get $row_of $instance]
    dict for {port box} [dict get $leaves $instance drop] {
        lassign $box px1 px2 py1 py2
        set net [dict get $leaves $instance pins $port net]
        set others {}
        dict for {channel list} $terminals {
            foreach terminal $list {
                if {[lindex $terminal 0] eq $net} {
                    lappend others [lindex $terminal 1]
                }
            }
        }
        set aim [expr {[llength $others] ? [tcl::mathop::+ {*}$others] / [llength $others] : ($px1 + $px2) / 2.0}]
        set best ""
        for {set x [snap [expr {$px1 + 0.15}]]} {$x <= $px2 - 0.15 + 1e-9} {set x [snap [expr {$x + 0.05}]]} {
            if {[riser_free $row $x $net] && [m4_free $x [expr {2 * $row}] [expr {2 * $row + 1}]]} {
                if {$best eq "" || abs($x - $aim) < abs($best - $aim)} {
                    set best $x
                }
            }
        }
        if {$best eq ""} {
            error "layout: no clear place for the drop of $instance.$port"
        }
        lappend occupied [list $best [expr {2 * $row}] [expr {2 * $row + 1}]]
        add_terminal $row $net $best drop
        dict set leaves $instance drop $port [list $best $py1 $py2 $row]
    }
}

# Give each net that lands in more than one channel a Metal4 column, clear
# of other risers where it lands and of every leaf that holds Metal4
set net_channels [dict create]
dict for {channel list} $terminals {
    foreach terminal $list {
        lassign $terminal net x kind
        if {$kind ne "tap"} {
            dict lappend net_channels $net $channel
        }
    }
}
set columns [dict create]
foreach net [lsort [dict keys $net_channels]] {
    set channels [lsort -integer -unique [dict get $net_channels $net]]
    if {[llength $channels] < 2} {
        continue
    }
    set low [lindex $channels 0]
    set high [lindex $channels end]
    set xs {}
    foreach channel $channels {
        foreach terminal [dict get $terminals $channel] {
            if {[lindex $terminal 0] eq $net} {
                lappend xs [lindex $terminal 1]
            }
        }
    }
    set aim [snap [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
    set found ""
    for {set step 0} {$step < 8000 && $found eq ""} {incr step} {
        set offset [expr {($step + 1) / 2 * 0.05 * ($step % 2 ? 1 : -1)}]
        set x [snap [expr {$aim + $offset}]]
        if {$x < $leaf_left + 0.5 || $x > $macro_right - 0.5} {
            continue
        }
        set clear [m4_free $x [expr {2 * $low}] [expr {2 * $high}]]
        foreach channel $channels {
            if {$clear && ![riser_free $channel $x $net]} {
                set clear 0
            }
        }
        foreach instance $placed_names {
            set row [dict get $row_of $instance]
            if {!$clear || $row < $low || $row >= $high || ![dict get $leaves $instance metal4]} {
                continue
            }
            lassign [place_box $instance [dict get $leaves $instance bbox]] lx1 ly1 lx2 ly2
            if {$x > $lx1 - 0.5 && $x < $lx2 + 0.5} {
                set clear 0
            }
        }
        if {$clear} {
            set found $x
        }
    }
    if {$found eq ""} {
        error "layout: no column for $net"
    }
    lappend occupied [list $found [expr {2 * $low}] [expr {2 * $high}]]
    dict set columns $net [list $found $channels]
    puts "layout: $net takes a column at x = $found um through channels [join $channels {, }]"
    foreach channel $channels {
        add_terminal $channel $net $found hub
    }
}

# Pack each channel's tracks from the bottom, left edge first. A net whose
# riser comes up under another's riser from above takes the lower track.
set tracks [dict create]
set track_count [dict create]
set spans_of [dict create]
foreach channel [range 0 [expr {[llength $rows] + 1}]] {
    set spans [dict create]
    set below_of [dict create]
    set list [expr {[dict exists $terminals $channel] ? [dict get $terminals $channel] : {}}]
    foreach terminal $list {
        lassign $terminal net x kind
        if {$kind eq "tap"} {
            continue
        }
        span_add spans $net $x
    }
    foreach up $list {
        lassign $up net_up x_up kind_up
        if {$kind_up ne "below"} {
            continue
        }
        foreach down $list {
            lassign $down net_down x_down kind_down
            if {$kind_down in {above drop} && $net_down ne $net_up && abs($x_up - $x_down) < $riser_clear} {
                dict lappend below_of $net_down $net_up
            }
        }
    }
    dict for {net span} $spans {
        if {[lindex $span 0] == [lindex $span 1]} {
            error "layout: net $net has a lone terminal in channel $channel"
        }
    }
    set remaining [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]]
    set remaining [lmap item $remaining {lindex $item 0}]
    set track 0
    set done {}
    while {[llength $remaining]} {
        set edge -1e9
        set now {}
        foreach net $remaining {
            lassign [dict get $spans $net] low high
            set ready [expr {$low > $edge + $track_space}]
            if {$ready && [dict exists $below_of $net]} {
                foreach other [dict get $below_of $net] {
                    if {$other ni $done} {
                        set ready 0
                    }
                }
            }
            if {$ready} {
                dict set tracks $channel $net $track
                lappend now $net
                set edge $high
            }
        }
        if {![llength $now]} {
            error "layout: channel $channel has a cycle of risers among $remaining"
        }
        lappend done {*}$now
        set left {}
        foreach net $remaining {
            if {$net ni $now} {
                lappend left $net
            }
        }
        set remaining $left
        incr track
    }
    dict set track_count $channel $track
    puts "layout: channel $channel holds [dict size $spans] nets on $track tracks"
    dict set spans_of $channel $spans
}

# Stack rows and channels from the bottom. A channel holds the vdd bus of
# the leaves below it, its tracks and the vss bus of the leaves above it.
set y 0.0
set channel_y [dict create]
set row_y [dict create]
foreach channel [range 0 [expr {[llength $rows] + 1}]] {
    set bottom $y
    set vdd_bus ""
    set vss_bus ""
    if {$channel > 0} {
        set vdd_bus [list [expr {$y + 0.4}] [expr {$y + 1.2}]]
        set y [expr {$y + 1.2}]
    }
    set count [dict get $track_count $channel]
    set first [expr {$y + 0.6}]
    if {$count > 0} {
        set y [expr {$first + $pitch * ($count - 1) + 0.15}]
    }
    if {$channel < [llength $rows]} {
        set vss_bus [list [expr {$y + 0.45}] [expr {$y + 1.25}]]
        set y [expr {$y + 1.25}]
    }
    set y [snap [expr {$y + 0.4}]]
    dict set channel_y $channel [dict create bottom $bottom top $y first $first vdd $vdd_bus vss $vss_bus]
    if {$channel < [llength $rows]} {
        set height 0.0
        foreach instance [lindex $rows $channel] {
            lassign [dict get $leaves $instance bbox] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
            dict set leaves $instance origin [list [lindex [dict get $leaves $instance origin] 0] [snap [expr {$y - $y1}]]]
        }
        dict set row_y $channel [list $y [expr {$y + $height}]]
        set y [snap [expr {$y + $height}]]
    }
}
set macro_top $y
dict for {instance where} $stacked {
    set base [dict get $where on]
    lassign [dict get $row_y [dict get $row_of $base]] row_bottom row_top
    lassign [dict get $leaves $instance bbox] x1 y1 x2 y2
    lassign [place_box $base [dict get $leaves $base bbox]] bx1 by1 bx2 by2
    if {$row_top - ($y2 - $y1) < $by2 + 1.0} {
        error "layout: $instance does not fit over $base"
    }
    dict set leaves $instance origin [list [lindex [dict get $leaves $instance origin] 0] [snap [expr {$row_top - $y2}]]]
}

proc track_y {channel net} {
    global tracks channel_y pitch
    return [snap [expr {[dict get $channel_y $channel first] + $pitch * [dict get $tracks $channel $net]}]]
}

# Place the leaves
puts "layout: drawing $cell"
load $cell
foreach instance $placed_names {
    lassign [dict get $leaves $instance origin] dx dy
    set leaf [dict get $leaves $instance cell]
    box values 0 0 0 0
    if {[dict get $leaves $instance flip]} {
        getcell $leaf h child 0 0 parent ${dx}um ${dy}um
    } else {
        getcell $leaf child 0 0 parent ${dx}um ${dy}um
    }
    identify $instance
}

# Draw the risers and each track
foreach instance $placed_names {
    if {![dict exists $leaves $instance risers]} {
        continue
    }
    foreach riser [dict get $leaves $instance risers] {
        lassign $riser net x side local_y1 local_y2 channel
        set py1 [place_y $instance $local_y1]
        set py2 [place_y $instance $local_y2]
        set ty [track_y $channel $net]
        m3_line $x [expr {($py1 + $py2) / 2.0}] $ty
        via2 $x $ty
    }
}
dict for {channel spans} $spans_of {
    dict for {net span} $spans {
        m2_line {*}$span [track_y $channel $net]
    }
}

# Draw the drops, each from a Via3 on its pin down to a Via3 above its track
foreach instance $placed_names {
    if {![dict exists $leaves $instance drop]} {
        continue
    }
    dict for {port drop} [dict get $leaves $instance drop] {
        lassign $drop x local_y1 local_y2 channel
        set py1 [place_y $instance $local_y1]
        set py2 [place_y $instance $local_y2]
        set net [dict get $leaves $instance pins $port net]
        set ty [track_y $channel $net]
        set pin_y [expr {$py2 - 0.15}]
        via3 $x $pin_y
        paint_box m4 [expr {$x - 0.15}] [expr {$ty + 0.35}] [expr {$x + 0.15}] $pin_y
        via3 $x [expr {$ty + 0.5}]
        m3_line $x $ty [expr {$ty + 0.5}]
        via2 $x $ty
    }
}

# Draw the columns, landing on each track through a Via2 and a Via3 above it
dict for {net column} $columns {
    lassign $column x channels
    set ys {}
    foreach channel $channels {
        set ty [track_y $channel $net]
        via2 $x $ty
        m3_line $x $ty [expr {$ty + 0.5}]
        via3 $x [expr {$ty + 0.5}]
        lappend ys [expr {$ty + 0.5}]
    }
    paint_box m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# Draw the macro pins
foreach item $edge_pins {
    lassign $item instance net side cx local_y1 local_y2 row
    set py1 [place_y $instance $local_y1]
    set py2 [place_y $instance $local_y2]
    if {$net in $bottom_pins} {
        set pin_y [expr {$py2 - 0.15}]
        via3 $cx $pin_y
        paint_box m4 [expr {$cx - 0.15}] 0 [expr {$cx + 0.15}] $pin_y
        pin $net m4 [expr {$cx - 0.15}] 0 [expr {$cx + 0.15}] 0.3
    } else {
        # Jog on Metal4 off the leaf before the Via4, so that no Via4 sits on a Via3
        if {$side eq "top"} {
            set pin_y [expr {$py2 - 0.15}]
            set jog [expr {$pin_y + 0.6}]
        } else {
            set pin_y [expr {$py1 + 0.15}]
            set jog [expr {$pin_y - 0.6}]
        }
        via3 $cx $pin_y
        paint_box m4 [expr {$cx - 0.15}] [expr {min($pin_y, $jog) - 0.15}] [expr {$cx + 0.15}] [expr {max($pin_y, $jog) + 0.15}]
        via_level 4 $cx $jog
        paint_box m5 [expr {$cx - 0.15}] [expr {$jog - 0.15}] [expr {$cx + 0.15}] $macro_top
        pin $net m5 [expr {$cx - 0.15}] [expr {$macro_top - 0.3}] [expr {$cx + 0.15}] $macro_top
    }
}

# Tap pins on vdd onto the vdd bus above their leaf
foreach instance $placed_names {
    if {![dict exists $leaves $instance taps]} {
        continue
    }
    set row [dict get $row_of $instance]
    dict for {port tap} [dict get $leaves $instance taps] {
        lassign $tap x local_y1 local_y2
        set py1 [place_y $instance $local_y1]
        set py2 [place_y $instance $local_y2]
        lassign [dict get $channel_y [expr {$row + 1}] vdd] bus1 bus2
        set bus [expr {($bus1 + $bus2) / 2.0}]
        m3_line $x [expr {$py2 - 0.15}] $bus
        via2 $x $bus
        m2_line $x [expr {$x + 0.5}] $bus
        via1 [expr {$x + 0.5}] $bus
    }
}

# Strap each rail to its bus: vss down from the leaf's bottom, vdd up from
# its top. A stacked leaf's bottom rail runs left to the vss spine instead.
set bus_right [dict create]
set spine_reach [dict create]
foreach rail $rails {
    lassign $rail instance net side layer
    lassign [place_box $instance [dict get $leaves $instance pins $net box]] rx1 ry1 rx2 ry2
    set row [dict get $row_of $instance]
    set metal [dict get {metal1 m1 metal2 m2 metal3 m3} $layer]
    if {$side eq "bottom" && [dict exists $stacked $instance]} {
        if {$net ne "vss" || $metal ne "m1"} {
            error "layout: $instance has $net on $layer along its bottom"
        }
        set middle [expr {($ry1 + $ry2) / 2.0}]
        paint_box m1 [expr {$vss_spine - 0.5}] $ry1 [expr {$rx1 + 1.0}] $ry2
        via1 [expr {$vss_spine + 0.25}] $middle
        m2_line [expr {$vss_spine - 0.25}] [expr {$vss_spine + 0.25}] $middle
        via2 [expr {$vss_spine - 0.25}] $middle
        dict set spine_reach vss $ry2
        continue
    }
    if {$side eq "bottom"} {
        if {$net ne "vss"} {
            error "layout: $instance has $net along its bottom"
        }
        lassign [dict get $channel_y $row vss] bus1 bus2
        set sx [expr {$rx1 + 0.3}]
        paint_box $metal $sx $bus1 [expr {$sx + 1.0}] [expr {$ry1 + 0.4}]
    } else {
        if {$net ne "vdd"} {
            error "layout: $instance has $net along its top"
        }
        lassign [dict get $channel_y [expr {$row + 1}] vdd] bus1 bus2
        set sx [expr {$rx2 - 1.3}]
        paint_box $metal $sx [expr {$ry2 - 0.4}] [expr {$sx + 1.0}] $bus2
        if {$metal eq "m2"} {
            via1 [expr {$sx + 0.5}] [expr {($bus1 + $bus2) / 2.0}]
        } elseif {$metal ne "m1"} {
            error "layout: $instance has its vdd rail on $layer"
        }
    }
    set channel [expr {$side eq "bottom" ? $row : $row + 1}]
    set key "$channel $net"
    set right [expr {$sx + 1.0}]
    if {![dict exists $bus_right $key] || [dict get $bus_right $key] < $right} {
        dict set bus_right $key $right
    }
}
foreach instance $placed_names {
    if {[dict exists $leaves $instance taps]} {
        dict for {port tap} [dict get $leaves $instance taps] {
            set key "[expr {[dict get $row_of $instance] + 1}] vdd"
            set right [expr {[lindex $tap 0] + 0.65}]
            if {![dict exists $bus_right $key] || [dict get $bus_right $key] < $right} {
                dict set bus_right $key $right
            }
        }
    }
}

# Draw the buses out to the spines
dict for {key right} $bus_right {
    lassign $key channel net
    lassign [dict get $channel_y $channel $net] bus1 bus2
    set spine [set ${net}_spine]
    set middle [expr {($bus1 + $bus2) / 2.0}]
    paint_box m1 [expr {$spine - 0.5}] $bus1 $right $bus2
    via1 [expr {$spine + 0.25}] $middle
    m2_line [expr {$spine - 0.25}] [expr {$spine + 0.25}] $middle
    via2 [expr {$spine - 0.25}] $middle
    if {![dict exists $spine_reach $net] || [dict get $spine_reach $net] < $bus2} {
        dict set spine_reach $net $bus2
    }
}

# Draw the spines down to the bottom edge, where the supplies are pinned
foreach net {vdd vss} {
    set spine [set ${net}_spine]
    paint_box m3 [expr {$spine - 0.5}] 0 [expr {$spine + 0.5}] [dict get $spine_reach $net]
    pin $net m3 [expr {$spine - 0.5}] 0 [expr {$spine + 0.5}] 0.3
}

# Write the GDS with the leaves as subcells
select top cell
lassign [box values] left bottom right upper
set width [expr {$right - $left}]
set height [expr {$upper - $bottom}]
puts "layout: $cell is [format %.2f $width] um by [format %.2f $height] um, [format %.0f [expr {$width * $height}]] um2"
gds write $cell.gds
puts "layout: wrote [file normalize $cell.gds]"
quit -noprompt
