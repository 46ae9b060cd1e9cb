# Layout drawing procedures for the Krevo leaves

# Every coordinate is in um, on the 5 nm grid. Metal widths stay at or under
# 0.3 um (Metal1) and 0.39 um (Metal2 and up) except on the supply rails, so
# the wide-metal spacing applies only to the rails.

source [file join [file dirname [file dirname [file normalize [info script]]]] netlist read.tcl]

# Diffusion region between gates, and the strips over it
set sd_length 0.38
set strip_width 0.24

# Gate pad band, measured outward from the diffusion edge
set pad_near 0.37
set pad_far 0.63
set gate_via 0.5

proc range {from to {step 1}} {
    set values {}
    for {set value $from} {$value < $to} {incr value $step} {
        lappend values $value
    }
    return $values
}

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set upper [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${upper}um
    paint $layer
}

proc m1_box {x1 y1 x2 y2} {
    paint_box m1 $x1 $y1 $x2 $y2
}

# Read w, l and ng of each kit MOS in a netlist, in um, by instance name
proc device_sizes {netlist} {
    set sizes [dict create]
    foreach line [netlist_lines $netlist] {
        if {![regexp -nocase {^x(\S+)\s.*\ssg13_lv_[np]mos\s} $line -> name]} {
            continue
        }
        set size [dict create ng 1]
        foreach key {w l ng} {
            if {[regexp -nocase "\\s$key=(\[0-9.e+-\]+)(u?)" $line -> value micro]} {
                if {$key ne "ng" && $micro eq ""} {
                    set value [expr {$value * 1e6}]
                }
                dict set size $key $value
            }
        }
        dict set sizes [string toupper $name] $size
    }
    return $sizes
}

# Check that devices share one finger and return {l finger fingers}
proc unit {sizes devices} {
    set found {}
    set fingers 0
    foreach device $devices {
        if {![dict exists $sizes $device]} {
            error "unit: the netlist has no device $device"
        }
        set size [dict get $sizes $device]
        set finger [list [dict get $size l] [snap [expr {[dict get $size w] / [dict get $size ng]}]]]
        if {$found ne {} && $finger ne $found} {
            error "unit: $device has l and finger width $finger, the others $found"
        }
        set found $finger
        incr fingers [dict get $size ng]
    }
    return [list {*}$found $fingers]
}

# Place a track per net, 0.6 um apart, from the first centre line up
proc tracks {first nets} {
    set found [dict create]
    foreach net $nets index [range 0 [llength $nets]] {
        dict set found $net [snap [expr {$first + 0.6 * $index}]]
    }
    return $found
}

proc track {tracks net} {
    return [dict get $tracks $net]
}

proc last_track {tracks} {
    return [lindex [dict values $tracks] end]
}

# Widen a net's span to take in x
proc span_add {name net x} {
    upvar 1 $name spans
    if {[dict exists $spans $net]} {
        set span [dict get $spans $net]
        dict set spans $net [list [expr {min([lindex $span 0], $x)}] [expr {max([lindex $span 1], $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}

# Vias with a 0.3 um landing on both metals
proc via_level {level x y} {
    foreach metal [list m$level m[expr {$level + 1}]] {
        paint_box $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    paint_box via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
interp alias {} via1 {} via_level 1
interp alias {} via2 {} via_level 2
interp alias {} via3 {} via_level 3

# Horizontal Metal2 and vertical Metal3, 0.3 um wide
proc m2_line {x1 x2 y} {
    paint_box m2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc m3_line {x y1 y2} {
    paint_box m3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Run a lone gate via 0.45 um along Metal2 and return the x for its Via2,
# so that no Via2 sits on a Via1
proc m2_stub {x y} {
    paint_box m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.6}] [expr {$y + 0.15}]
    return [expr {$x + 0.45}]
}

# Carry a Metal2 net to a track on Metal3
proc jumper {x from to} {
    via2 $x $from
    via2 $x $to
    m3_line $x $from $to
}

# Label a pin on metal
proc pin {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Substrate tie row under a Metal1 rail
proc ptap_row {x1 x2 y1 y2} {
    set middle [expr {($y1 + $y2) / 2.0}]
    paint_box m1 $x1 $y1 $x2 $y2
    paint_box psd [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    paint_box psc [expr {$x1 + 0.17}] [expr {$middle - 0.08}] [expr {$x2 - 0.17}] [expr {$middle + 0.08}]
}

# Well tie row under a Metal1 rail; the caller draws the well
proc ntap_row {x1 x2 y1 y2} {
    set middle [expr {($y1 + $y2) / 2.0}]
    paint_box m1 $x1 $y1 $x2 $y2
    paint_box nsd [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    paint_box nsc [expr {$x1 + 0.17}] [expr {$middle - 0.08}] [expr {$x2 - 0.17}] [expr {$middle + 0.08}]
}

# Check that a row has one more region end than gates, and give its
# diffusion and contact layers
proc row_layers {caller kind gates ends} {
    set count [llength $gates]
    if {[llength $ends] != $count + 1} {
        error "$caller: $count gates need [expr {$count + 1}] region ends, got [llength $ends]"
    }
    if {$kind eq "n"} {
        return {ndiff ndc}
    }
    return {pdiff pdc}
}

# Draw a row of gates on one diffusion. side is down when the gate pads lie
# below the diffusion (edge is then its bottom) and up when they lie above it.
# Each gate is "bus" for a pad under the gate via line, or the y of a rail
# that a dummy's pad runs to. Each region's Metal1 strip runs to its end.
proc fingers {kind side edge x0 length width gates ends} {
    global sd_length strip_width pad_near pad_far gate_via
    set count [llength $gates]
    lassign [row_layers fingers $kind $gates $ends] diffusion contact
    set sign [expr {$side eq "down" ? -1 : 1}]
    if {$side eq "down"} {
        set low $edge
        set high [expr {$edge + $width}]
    } else {
        set low [expr {$edge - $width}]
        set high $edge
    }

    # Map a distance outward from the gate side to an absolute y
    set out [list apply {{edge sign distance} {expr {$edge + $sign * $distance}}} $edge $sign]

    set pitch [expr {$length + $sd_length}]
    set right [expr {$x0 + $count * $pitch + $sd_length}]
    paint_box $diffusion $x0 $low $right $high

    # Gates, with the far end capped 0.18 um past the diffusion
    set far [expr {$side eq "down" ? $high + 0.18 : $low - 0.18}]
    set centres {}
    foreach gate $gates index [range 0 $count] {
        set gx [expr {$x0 + $sd_length + $index * $pitch}]
        set centre [expr {$gx + $length / 2.0}]
        lappend centres $centre
        # The poly contact sits 0.42 um out, so that a pad clears the strips
        # that pass it and the diffusion by 0.14 um (Cnt.e)
        if {$length >= 0.3} {
            set half [expr {$length >= 2.3 ? 1.0 : $length / 2.0 - 0.12}]
            paint_box poly $gx $far [expr {$gx + $length}] [{*}$out 0.65]
            paint_box pc [expr {$centre - $half + 0.05}] [{*}$out 0.42] [expr {$centre + $half - 0.05}] [{*}$out 0.58]
            set pad [list [expr {$centre - $half}] [{*}$out $pad_near] [expr {$centre + $half}] [{*}$out $pad_far]]
        } else {
            # Short gates widen into a dogbone for their contact
            paint_box poly $gx $far [expr {$gx + $length}] [{*}$out 0.27]
            paint_box poly [expr {$centre - 0.15}] [{*}$out 0.27] [expr {$centre + 0.15}] [{*}$out 0.65]
            paint_box pc [expr {$centre - 0.08}] [{*}$out 0.42] [expr {$centre + 0.08}] [{*}$out 0.58]
            set pad [list [expr {$centre - 0.13}] [{*}$out 0.33] [expr {$centre + 0.13}] [{*}$out 0.78]]
        }
        if {$gate ne "bus"} {
            lset pad 3 $gate
        }
        paint_box m1 {*}$pad
    }

    # Source and drain contacts, each strip run out to its end
    set regions {}
    foreach end $ends index [range 0 [expr {$count + 1}]] {
        set xs [expr {$x0 + $index * $pitch}]
        set centre [expr {$xs + $sd_length / 2.0}]
        lappend regions $centre
        paint_box $contact [expr {$centre - 0.08}] [expr {$low + 0.07}] [expr {$centre + 0.08}] [expr {$high - 0.07}]
        set bottom [expr {$low + 0.02}]
        set upper [expr {$high - 0.02}]
        if {$end ne ""} {
            set bottom [expr {min($bottom, $end)}]
            set upper [expr {max($upper, $end)}]
        }
        paint_box m1 [expr {$centre - $strip_width / 2.0}] $bottom [expr {$centre + $strip_width / 2.0}] $upper
    }

    return [dict create regions $regions gates $centres bus [snap [{*}$out $gate_via]] \
        left $x0 right $right low $low high $high]
}

proc row_length {row} {
    return [expr {[dict get $row right] - [dict get $row left]}]
}
