# Poly resistor drawing procedures for the Krevo leaves

# Read the units of one resistor model in a netlist: name, both ends, w and l in um
proc resistor_units {netlist model} {
    set found [dict create]
    foreach line [netlist_lines $netlist] {
        if {[regexp -nocase "^x(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+$model\\s.*\\mw=(\[0-9.\]+)u\\s+l=(\[0-9.\]+)u" $line \
                -> name top bottom body w l]} {
            dict set found [string toupper $name] [dict create top $top bottom $bottom w $w l $l]
        }
    }
    return $found
}

# Fill a region with vias, each metal 0.1 um past the cuts
proc via_region {level x1 y1 x2 y2} {
    set metals [dict get {1 {m1 m2} 2 {m2 m3} 3 {m3 m4}} $level]
    foreach metal $metals {
        paint_box $metal $x1 $y1 $x2 $y2
    }
    paint_box via$level [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc m4_line {x1 x2 y} {
    paint_box m4 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

# One poly resistor unit with its body from y up and a row of contacts in
# each head. The implant is nres for rsil and pres for rppd; the contacts
# stand 0.2 um off the body, which is also the rppd minimum (Rppd.c).
proc resistor_unit {implant x y width length} {
    set right [expr {$x + $width}]
    set upper [expr {$y + $length}]
    paint_box poly $x [expr {$y - 0.43}] $right [expr {$upper + 0.43}]
    paint_box $implant $x $y $right $upper
    paint_box pc [expr {$x + 0.07}] [expr {$y - 0.36}] [expr {$right - 0.07}] [expr {$y - 0.2}]
    paint_box pc [expr {$x + 0.07}] [expr {$upper + 0.2}] [expr {$right - 0.07}] [expr {$upper + 0.36}]
    m1_box $x [expr {$y - 0.42}] $right [expr {$y - 0.14}]
    m1_box $x [expr {$upper + 0.14}] $right [expr {$upper + 0.42}]
}

# Join each unit's head to the next one's, above the field after an odd
# unit and below it after an even one, so the units form one chain
proc join_heads {from to width bottom top} {
    foreach index [range $from $to] {
        set x1 [unit_x $index]
        set x2 [expr {[unit_x [expr {$index + 1}]] + $width}]
        if {$index % 2} {
            m1_box $x1 [expr {$top + 0.14}] $x2 [expr {$top + 0.42}]
        } else {
            m1_box $x1 [expr {$bottom - 0.42}] $x2 [expr {$bottom - 0.14}]
        }
    }
}

# x of a unit's left edge, from the field's origin and the unit pitch
proc unit_x {index} {
    global field_x pitch
    return [snap [expr {$field_x + $pitch * $index}]]
}

# Take a head out through a neck of Metal1 to a wider landing from 0.8 um
# to depth past the body's end. levels 1 stops on Metal2; levels 3 stacks
# Via1 to Via3 over the whole landing, so that the riser runs on Metal3 and
# Metal4 in parallel. Returns the middle of the landing.
proc head_stack {neck wide side edge depth levels} {
    set sign [expr {$side eq "bottom" ? -1 : 1}]
    set out [list apply {{edge sign distance} {expr {$edge + $sign * $distance}}} $edge $sign]
    lassign $neck x1 x2
    lassign $wide left right
    m1_box $x1 [{*}$out 0.14] $x2 [{*}$out 0.9]
    foreach level [range 1 [expr {$levels + 1}]] {
        via_region $level $left [{*}$out 0.8] $right [{*}$out $depth]
    }
    return [{*}$out [expr {($depth + 0.8) / 2.0}]]
}
