#!/usr/bin/env tclsh
# Krevo trim bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim trim.tcl]
source [file join $root bench krevo_run.tcl]

# Search the code through the test pin
set trim [krevo::run::trim trim]
set code [dict get $trim code]
puts [format "trim: chose code %d at %.4f uA, step %.4f uA" $code [dict get $trim reading] [dict get $trim step]]

# Read all six outputs at the chosen code with test_en low
set result [krevo::run::simulate $code 0]
krevo::run::stop
set currents {}
foreach name $krevo::run::outputs {
    dict set currents $name [dict get $result ${name}_ua]
    puts [format "trim: %s %.4f uA" $name [dict get $result ${name}_ua]]
}
puts "trim: [expr {[dict size [dict get $trim readings]] + 1}] readings in one ngspice session"

puts "trim_code = $code"
puts [format "error_pct = %.4f" [krevo::run::worst_error $currents 10.0]]
