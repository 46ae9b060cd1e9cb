#!/usr/bin/env tclsh
# Trim array schematic writer
#
# Writes design/krevo_rtrim.sch, which is regular enough to type out: from vdd
# down, 16, 8, 4, 2 and 1 unit rsil segments, each shorted by a PMOS switch on
# its trim bit, then R0 as unit segments down to rs, with a dummy unit at each
# end. Each trim bit reaches its switch gate through a level shifter to vdd.

set here [file dirname [file normalize [info script]]]
set output [file join $here krevo_rtrim.sch]
if {[llength $argv] == 1} {
    set output [lindex $argv 0]
}

# Segment sizes
# The reach must cover ss and ff MOS with either rsil corner at 27 C and
# 1.2 V, plus 3 sigma of core mismatch: code 31 gives 12.1 uA at typical and
# code 0 8.1 uA. Every segment is one unit, so the heads scale with the body,
# and the largest step stays near 1.2%.
set unitLength 13u
set baseUnits 83
set width 1u

# Switch size
# Each switch must stay under Ru/10 (8.8 Ohm) at ss, wcs and -40 C with its
# source at 1.08 V and its gate at vss.
set switchWidth 400u
set switchFingers 40

set lines {}
set label 0
proc emit {text} {
    lappend ::lines $text
}
proc pin {x y net {flip 0}} {
    incr ::label
    emit "C {lab_pin.sym} $x $y 0 $flip {name=l$::label lab=$net}"
}
proc resistor {name x y top bottom} {
    emit "C {sg13g2_pr/rsil.sym} $x $y 0 0 {name=$name w=$::width l=$::unitLength model=rsil body=vss spiceprefix=X b=0 m=1}"
    pin $x [expr {$y - 30}] $top 1
    pin $x [expr {$y + 30}] $bottom 1
}
proc mos {kind name x y size drain gate source body} {
    lassign $size w l ng
    emit "C {sg13g2_pr/sg13_lv_$kind.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=1 model=sg13_lv_$kind spiceprefix=X}"
    if {$kind eq "pmos"} {
        lassign [list $source $drain] top bottom
    } else {
        lassign [list $drain $source] top bottom
    }
    pin [expr {$x + 20}] [expr {$y - 30}] $top 1
    pin [expr {$x - 20}] $y $gate
    pin [expr {$x + 20}] [expr {$y + 30}] $bottom 1
    pin [expr {$x + 20}] $y $body 1
}

# Write the header and pins
emit "v {xschem version=3.4.8RC file_version=1.2}"
foreach section {G K V S E} {
    emit "$section {}"
}
emit "T {Krevo trim array} -420 -560 0 0 0.5 0.5 {}"
emit "T {Written by design/krevo_rtrim.tcl. Edit the script and run it again, not this file.
Every segment is one $width by $unitLength rsil unit. R0 is $baseUnits units.
A higher code shorts more of the array and raises the current.} -420 -500 0 0 0.25 0.25 {}"
set y -360
foreach {kind net} {iopin rs iopin vdd iopin vss ipin trim4 ipin trim3 ipin trim2 ipin trim1 ipin trim0 ipin pd_b} {
    incr label
    emit "C {$kind.sym} -380 $y 0 0 {name=p$label lab=$net}"
    incr y 30
}

# Place the weighted segments and their switches
set x 0
set y 0
foreach {bit units from to} {4 16 vdd s3 3 8 s3 s2 2 4 s2 s1 1 2 s1 s0 0 1 s0 sb} {
    emit "T {trim$bit: $units Ru} $x [expr {$y - 80}] 0 0 0.2 0.2 {}"
    set top $from
    for {set k 0} {$k < $units} {incr k} {
        set bottom [expr {$k == $units - 1 ? $to : "u${bit}_$k"}]
        resistor RU${bit}_$k $x $y $top $bottom
        set top $bottom
        incr x 100
    }
    mos pmos MS$bit [expr {$x + 20}] $y [list $switchWidth 0.13u $switchFingers] $to g$bit $from vdd
    incr x 200
    if {$x > 2000} {
        set x 0
        incr y 300
    }
}

# Place R0
set x 0
incr y 300
emit "T {R0} $x [expr {$y - 80}] 0 0 0.2 0.2 {}"
set top sb
for {set k 0} {$k < $baseUnits} {incr k} {
    set bottom [expr {$k == $baseUnits - 1 ? "rs" : "r0_$k"}]
    resistor RB$k $x $y $top $bottom
    set top $bottom
    incr x 100
    if {$x > 2000 && $k < $baseUnits - 1} {
        set x 0
        incr y 300
    }
}

# Place one dummy unit at each end
incr y 300
emit "T {dummies, both ends on vdd} 0 [expr {$y - 80}] 0 0 0.2 0.2 {}"
resistor RD0 0 $y vdd vdd
resistor RD1 100 $y vdd vdd

# Place the level shifters
# The inverter's PMOS is long because its gate sits at vddd, up to 0.24 V
# below vdd, when the bit is high. Every pull-down returns through the foot,
# which opens in power-down, so no level shifter conducts there. Both latch
# nodes are then held at vdd, which opens every switch, because a latch node
# left floating stopped the simulator at the release. The foot itself is
# pulled to vdd as well: left floating, it held the transient at steps
# below 1 ps at ss MOS with rsil bcs.
set x 0
incr y 400
emit "T {level shifters: g<bit> is low, and the switch on, while trim<bit> is high} $x [expr {$y - 180}] 0 0 0.2 0.2 {}"
foreach bit {4 3 2 1 0} {
    mos pmos MLI${bit}P $x [expr {$y - 100}] {0.3u 2u 1} tb$bit trim$bit vdd vdd
    mos nmos MLI${bit}N $x [expr {$y + 100}] {0.5u 0.13u 1} tb$bit trim$bit foot vss
    mos pmos MLA${bit}P [expr {$x + 150}] [expr {$y - 100}] {0.5u 0.13u 1} g$bit h$bit vdd vdd
    mos nmos MLA${bit}N [expr {$x + 150}] [expr {$y + 100}] {1u 0.13u 1} g$bit trim$bit foot vss
    mos pmos MLB${bit}P [expr {$x + 300}] [expr {$y - 100}] {0.5u 0.13u 1} h$bit g$bit vdd vdd
    mos nmos MLB${bit}N [expr {$x + 300}] [expr {$y + 100}] {1u 0.13u 1} h$bit tb$bit foot vss
    mos pmos MLG${bit}P [expr {$x + 150}] [expr {$y - 300}] {0.3u 0.13u 1} g$bit pd_b vdd vdd
    mos pmos MLH${bit}P [expr {$x + 300}] [expr {$y - 300}] {0.3u 0.13u 1} h$bit pd_b vdd vdd
    incr x 500
}
emit "T {level shifter foot, open and pulled to vdd in power-down} $x [expr {$y - 180}] 0 0 0.2 0.2 {}"
mos nmos MLF $x [expr {$y + 100}] {2u 0.13u 2} foot pd_b vss vss
mos pmos MLFP $x [expr {$y - 100}] {0.3u 0.13u 1} foot pd_b vdd vdd

set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "krevo_rtrim: wrote $output"
