#!/usr/bin/env tclsh
# Trim array schematic writer
#
# Writes design/krevo_rtrim.sch, which is regular enough to type out: R0 as
# long rsil segments, then 16, 8, 4, 2 and 1 unit resistors in series, each
# weighted segment shorted by an NMOS switch on its trim pin, and a dummy unit
# at each end.

set here [file dirname [file normalize [info script]]]
set output [file join $here krevo_rtrim.sch]
if {[llength $argv] == 1} {
    set output [lindex $argv 0]
}

# Segment sizes
# Ru is 1.35% of R0, so the largest step stays near 1.6% at typical, under
# the 1.7% that rounding allows. R0 plus 15 Ru sets 9.75 uA at
# code 16, a little low so that the fast and slow corners sit evenly inside
# the trim reach.
set unitLength 9.64u
set baseLength 109u
set baseCount 8
set width 1u

# Switch size
# Each switch must stay under Ru/10 (7.6 Ohm) at ss, -40 C and 1.08 V on its
# gate. 200 um at minimum length gives about 3 Ohm at typical.
set switchWidth 200u
set switchFingers 100

set lines {}
set label 0
proc emit {text} {
    lappend ::lines $text
}
proc pin {x y net {flip 0}} {
    incr ::label
    emit "C {lab_pin.sym} $x $y 0 $flip {name=l$::label lab=$net}"
}
proc resistor {name x y top bottom length} {
    emit "C {sg13g2_pr/rsil.sym} $x $y 0 0 {name=$name w=$::width l=$length model=rsil body=vss spiceprefix=X b=0 m=1}"
    pin $x [expr {$y - 30}] $top 1
    pin $x [expr {$y + 30}] $bottom 1
}
proc switch {name x y drain gate source} {
    emit "C {sg13g2_pr/sg13_lv_nmos.sym} $x $y 0 0 {name=$name l=0.13u w=$::switchWidth ng=$::switchFingers m=1 model=sg13_lv_nmos spiceprefix=X}"
    pin [expr {$x + 20}] [expr {$y - 30}] $drain 1
    pin [expr {$x - 20}] $y $gate
    pin [expr {$x + 20}] [expr {$y + 30}] $source 1
    pin [expr {$x + 20}] $y vss 1
}

# Write the header and pins
emit "v {xschem version=3.4.8RC file_version=1.2}"
foreach section {G K V S E} {
    emit "$section {}"
}
emit "T {Krevo trim array} -420 -560 0 0 0.5 0.5 {}"
emit "T {Written by design/krevo_rtrim.tcl. Edit the script and run it again, not this file.
R0 is $baseCount segments of $baseLength, Ru is one $unitLength unit, all $width wide rsil.
A higher code shorts more of the array and raises the current.} -420 -500 0 0 0.25 0.25 {}"
set y -360
foreach {kind net} {iopin rs iopin rb iopin vss ipin trim4 ipin trim3 ipin trim2 ipin trim1 ipin trim0} {
    incr label
    emit "C {$kind.sym} -380 $y 0 0 {name=p$label lab=$net}"
    incr y 30
}

# Place the base segments
set x 0
set top rs
for {set k 0} {$k < $baseCount} {incr k} {
    set bottom [expr {$k == $baseCount - 1 ? "s4" : "r0_$k"}]
    resistor RB$k $x 0 $top $bottom $baseLength
    set top $bottom
    incr x 100
}
emit "T {R0} 0 -80 0 0 0.2 0.2 {}"

# Place the weighted segments and their switches
set x 0
set y 300
foreach {bit units from to} {4 16 s4 s3 3 8 s3 s2 2 4 s2 s1 1 2 s1 s0 0 1 s0 rb} {
    emit "T {trim$bit: $units Ru} $x [expr {$y - 80}] 0 0 0.2 0.2 {}"
    set top $from
    for {set k 0} {$k < $units} {incr k} {
        set bottom [expr {$k == $units - 1 ? $to : "u${bit}_$k"}]
        resistor RU${bit}_$k $x $y $top $bottom $unitLength
        set top $bottom
        incr x 100
    }
    switch MS$bit $x $y $from trim$bit $to
    incr x 200
    if {$x > 2000} {
        set x 0
        incr y 300
    }
}

# Place one dummy unit at each end
emit "T {dummies, both ends on vss} 0 [expr {$y + 220}] 0 0 0.2 0.2 {}"
resistor RD0 0 [expr {$y + 300}] vss vss $unitLength
resistor RD1 100 [expr {$y + 300}] vss vss $unitLength

set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "krevo_rtrim: wrote $output"
