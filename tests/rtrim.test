# Trim array schematic test

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -verbose {pass skip error}

proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

test rtrim-committed {the committed schematic is what its script writes} -setup {
    file mkdir [file join $root build]
    set fresh [file join $root build krevo_rtrim.sch]
    file delete $fresh
} -body {
    exec tclsh [file join $root design krevo_rtrim.tcl] $fresh
    expr {[slurp $fresh] eq [slurp [file join $root design krevo_rtrim.sch]]}
} -result 1

test rtrim-segments {the netlist holds R0, 31 units, two dummies and five switches} -body {
    set text [slurp [file join $root build xschem krevo_rtrim.spice]]
    list [regexp -all -line {^XRB\d+ } $text] [regexp -all -line {^XRU\d_\d+ } $text] \
        [regexp -all -line {^XRD\d vdd vdd } $text] [regexp -all -line {^XMS\d } $text]
} -result {83 31 2 5}

test rtrim-switches {each switch shorts its own segment} -body {
    set text [slurp [file join $root build xschem krevo_rtrim.spice]]
    lmap bit {4 3 2 1 0} {
        regexp -line "^XMS$bit (\\S+) g$bit (\\S+) vdd " $text -> drain source
        list $drain $source
    }
} -result {{s3 vdd} {s2 s3} {s1 s2} {s0 s1} {sb s0}}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
puts "rtrim.test: $passed passed, $failed failed, $skipped skipped"
if {$failed > 0 || $skipped > 0 || $passed == 0} {
    exit 1
}
