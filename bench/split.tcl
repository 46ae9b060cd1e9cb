#!/usr/bin/env tclsh
# Split top level writer

# Writes two copies of the top level for the benches that read inner
# currents or break the core loop: krevo_split, with 0 V ammeters in the
# array pin (the core current), in the PTAT loop's resistor pin and in both
# start-up cells' injector pins, and
# krevo_loop, with the core's mirror gate (vpgm) and its diode side (vpg)
# on ports of their own, where the loop bench breaks the loop. Both
# come from netlist/krevo_bias.spice, so they wire the leaves exactly as the
# top does.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root netlist read.tcl]
set top [file join $root netlist krevo_bias.spice]
set output [file join $root build bench krevo_split.spice]
if {[llength $argv] == 1} {
    set output [lindex $argv 0]
}

# Moves of each copy: instance, port, the net the port moves to, and the
# line that joins the new net to the old one (none for a new port), then
# the inner nets that the copy brings out as ports
set variants {
    krevo_split {
        {
            xrtrim   rs   rs_array {Vcore %s rs_array 0}
            xstartup inj  inj      {Vinj inj %s 0}
            xptat    vr   vr_ptat  {Vptat %s vr_ptat 0}
            xptstart inj  inj_ptat {Vptinj inj_ptat %s 0}
        }
        {}
    }
    krevo_loop {
        {
            xcore    vpgm vpgm     {}
        }
        {vpg}
    }
}

# Copy the top under a new name, moving each listed port onto its new net
proc variant {name moves exposed} {
    global root top
    set body {}
    set done {}
    set inside 0
    foreach line [netlist_lines $top] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "krevo_bias"} {
            set inside 1
            set header ".subckt $name [join [lrange $words 2 end]]"
            continue
        }
        if {!$inside || [string match {\**} $first] || $first eq ""} {
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        foreach {instance port net join} $moves {
            if {$first ne $instance} {
                continue
            }
            set cell [lindex $words end]
            set ports [subckt_ports [file join $root build xschem $cell.spice] $cell]
            set index [lsearch -exact $ports $port]
            if {$index < 0} {
                error "split: $cell has no port $port"
            }
            if {[llength $ports] != [llength $words] - 2} {
                error "split: $instance has [expr {[llength $words] - 2}] nets for the [llength $ports] ports of $cell"
            }
            set old [lindex $words [expr {$index + 1}]]
            lset words [expr {$index + 1}] $net
            set line [join $words]
            if {$join eq {}} {
                append header " $net"
            } else {
                lappend body [format $join $old]
            }
            lappend done $instance
            puts "split: $name: $instance $port moved from $old to $net"
        }
        lappend body $line
    }
    if {!$inside} {
        error "split: $top has no .subckt krevo_bias"
    }
    foreach net $exposed {
        append header " $net"
    }
    foreach {instance port net join} $moves {
        if {$instance ni $done} {
            error "split: the top has no instance $instance"
        }
    }
    return [concat [list $header] $body [list ".ends $name"]]
}

# Write both copies with a header that names their source
set lines [list "* Krevo top level copies, written by bench/split.tcl from netlist/krevo_bias.spice"]
dict for {name spec} $variants {
    lassign $spec moves exposed
    lappend lines {} {*}[variant $name $moves $exposed]
}
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "split: wrote $output"
