# Krevo bias macro top layout

set cell krevo_bias
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here draw.tcl]

# The leaves, stacked from the bottom, each with a channel above it
set stack {xbank xcasgen xcore xstartup xrtrim xinputs}

# Channel and column pitch, and the width of the supply wires
set pitch 0.8
set supply_width 1.0
set channel_margin 1.2
set column_gap 2.0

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

# Read the leaves and find their pins
lassign [top_instances [file join $root netlist krevo_bias.spice] $cell] top_ports instances
foreach instance $stack {
    if {![dict exists $instances $instance]} {
        error "layout: the top netlist has no instance $instance"
    }
}
if {[lsort [dict keys $instances]] ne [lsort $stack]} {
    error "layout: the top netlist holds [lsort [dict keys $instances]], the stack [lsort $stack]"
}

set leaves [dict create]
foreach instance $stack {
    set leaf [dict get $instances $instance cell]
    set gds [file join $root build layout $leaf.gds]
    if {![file exists $gds]} {
        error "layout: no leaf layout $gds"
    }
    gds read $gds
    load $leaf
    select top cell
    set bbox [box values]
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
        if {[llength $found] != 4} {
            error "layout: $leaf has no label $port"
        }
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
    dict set leaves $instance [dict create cell $leaf bbox $bbox pins $pins]
}

# Give each net a column, supplies first, then the macro's pins in port
# order, then the inner nets
set nets {vss vdd}
foreach port $top_ports {
    if {$port ni $nets} {
        lappend nets $port
    }
}
foreach instance $stack {
    dict for {port pin} [dict get $leaves $instance pins] {
        set net [dict get $pin net]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
}
set columns [dict create]
set x 0.0
foreach net $nets {
    set width [expr {$net in {vdd vss} ? $supply_width : 0.3}]
    set x [expr {$x + $width / 2.0}]
    dict set columns $net [snap $x]
    set x [expr {$x + $width / 2.0 + $pitch - 0.3}]
}
set leaf_left [snap [expr {$x + $column_gap}]]

# Sort each leaf's pins onto its top or bottom edge
foreach instance $stack {
    lassign [dict get $leaves $instance bbox] x1 y1 x2 y2
    set sides [dict create top {} bottom {}]
    dict for {port pin} [dict get $leaves $instance pins] {
        lassign [dict get $pin box] px1 py1 px2 py2
        if {$py2 >= $y2 - 1.0} {
            set side top
        } elseif {$py1 <= $y1 + 1.0} {
            set side bottom
        } else {
            error "layout: [dict get $leaves $instance cell] pin $port lies on neither the top nor the bottom edge"
        }
        set width [expr {[dict get $pin net] in {vdd vss} ? $supply_width : 0.3}]
        dict lappend sides $side [list $port $px1 $width]
    }
    dict set leaves $instance sides $sides
}

# Stack the leaves with a channel between each two and at both ends. In a
# channel, the lower leaf's top pins take tracks upward from its edge and
# the upper leaf's bottom pins downward from its edge, supplies nearest,
# then the pins nearest the columns.
proc channel_order {pins} {
    set supplies {}
    set signals {}
    foreach pin $pins {
        if {[lindex $pin 2] > 0.3} {
            lappend supplies $pin
        } else {
            lappend signals $pin
        }
    }
    return [concat $supplies [lsort -real -index 1 $signals]]
}

set gap [expr {$pitch - 0.3}]
set tracks {}
set placed [dict create]
set y 0.0
foreach lower [concat [list {}] $stack] upper [concat $stack [list {}]] {
    set edge [expr {$y + $channel_margin - $gap}]
    if {$lower ne ""} {
        foreach pin [channel_order [dict get $leaves $lower sides top]] {
            lassign $pin port px width
            set centre [expr {$edge + $gap + $width / 2.0}]
            lappend tracks [list $port $lower [snap $centre]]
            set edge [expr {$centre + $width / 2.0}]
        }
    }
    if {$upper ne ""} {
        set pins [lreverse [channel_order [dict get $leaves $upper sides bottom]]]
        set offsets {}
        foreach pin $pins {
            lassign $pin port px width
            set centre [expr {$edge + $gap + $width / 2.0}]
            lappend offsets [list $port $centre]
            set edge [expr {$centre + $width / 2.0}]
        }
        set y [expr {$edge + $channel_margin}]
        lassign [dict get $leaves $upper bbox] x1 y1 x2 y2
        set dx [snap [expr {$leaf_left - $x1}]]
        set dy [snap [expr {$y - $y1}]]
        dict set placed $upper [list $dx $dy]
        foreach offset $offsets {
            lassign $offset port centre
            lappend tracks [list $port $upper [snap $centre]]
        }
        set y [expr {$y2 + $dy}]
    } else {
        set y [expr {$edge + $channel_margin}]
    }
}
set macro_top [snap $y]

# Place the leaves
puts "layout: drawing $cell"
load $cell
foreach instance $stack {
    lassign [dict get $placed $instance] dx dy
    set leaf [dict get $leaves $instance cell]
    box values 0 0 0 0
    getcell $leaf child 0 0 parent ${dx}um ${dy}um
    identify $instance
}

# Take each pin to its track and each track to its column
set column_span [dict create]
foreach track $tracks {
    lassign $track port instance ty
    lassign [dict get $placed $instance] dx dy
    set pin [dict get $leaves $instance pins $port]
    set net [dict get $pin net]
    lassign [dict get $pin box] px1 py1 px2 py2
    set px1 [expr {$px1 + $dx}]
    set px2 [expr {$px2 + $dx}]
    set py1 [expr {$py1 + $dy}]
    set py2 [expr {$py2 + $dy}]
    set cx [dict get $columns $net]
    span_add column_span $net $ty

    if {$net in {vdd vss}} {
        # Supplies: a tab off the rail's left end on the rail's own metal,
        # then a Metal2 track
        set half [expr {$supply_width / 2.0}]
        set tx [expr {$px1 + 0.5 + $half}]
        set metal [dict get {metal1 m1 metal2 m2 metal3 m3} [dict get $pin layer]]
        if {$ty > $py2} {
            paint_box $metal [expr {$tx - $half}] $py1 [expr {$tx + $half}] [expr {$ty + $half}]
        } else {
            paint_box $metal [expr {$tx - $half}] [expr {$ty - $half}] [expr {$tx + $half}] $py2
        }
        paint_box m2 [expr {$cx - $half}] [expr {$ty - $half}] [expr {$tx + $half}] [expr {$ty + $half}]
        if {$metal eq "m1"} {
            paint_box via1 [expr {$tx - $half + 0.1}] [expr {$ty - $half + 0.1}] [expr {$tx + $half - 0.1}] [expr {$ty + $half - 0.1}]
        } elseif {$metal eq "m3"} {
            paint_box via2 [expr {$tx - $half + 0.1}] [expr {$ty - $half + 0.1}] [expr {$tx + $half - 0.1}] [expr {$ty + $half - 0.1}]
        }
        paint_box m3 [expr {$cx - $half}] [expr {$ty - $half}] [expr {$cx + $half}] [expr {$ty + $half}]
        paint_box via2 [expr {$cx - $half + 0.1}] [expr {$ty - $half + 0.1}] [expr {$cx + $half - 0.1}] [expr {$ty + $half - 0.1}]
    } else {
        # Signals: the Metal3 riser to its track, then Metal2 to the column
        set rx [expr {($px1 + $px2) / 2.0}]
        m3_line $rx [expr {($py1 + $py2) / 2.0}] $ty
        via2 $rx $ty
        m2_line $cx $rx $ty
        via2 $cx $ty
    }
}

# Draw the columns, the macro's pins up to the top edge
foreach net $nets {
    if {![dict exists $column_span $net]} {
        error "layout: net $net reaches no leaf"
    }
    lassign [dict get $column_span $net] low high
    set cx [dict get $columns $net]
    set half [expr {$net in {vdd vss} ? $supply_width / 2.0 : 0.15}]
    if {$net in $top_ports} {
        paint_box m3 [expr {$cx - $half}] [expr {$low - $half}] [expr {$cx + $half}] $macro_top
        pin $net m3 [expr {$cx - $half}] [expr {$macro_top - 0.3}] [expr {$cx + $half}] $macro_top
    } else {
        paint_box m3 [expr {$cx - $half}] [expr {$low - $half}] [expr {$cx + $half}] [expr {$high + $half}]
    }
}

# Write the GDS with the leaves as subcells
select top cell
lassign [box values] left bottom right upper
puts "layout: $cell is [format %.2f [expr {$right - $left}]] um by [format %.2f [expr {$upper - $bottom}]] um"
gds write $cell.gds
puts "layout: wrote [file normalize $cell.gds]"
quit -noprompt
