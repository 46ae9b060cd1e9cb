# Layout rule measure tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error}

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root build rules]
set python /opt/eda/bin/python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}

# Write the case layouts afresh
puts "rules.test: writing the cases into $cases"
file delete -force $cases
exec $python [file join $root tests cases rules cases.py] $cases >@ stdout 2>@ stderr

# Run the measure on some cases: exit status and everything it printed
proc measure {args} {
    set layouts [lmap name $args {file join $::cases $name.gds}]
    set status [catch {exec tclsh [file join $::root layout rules.tcl] {*}$layouts 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} {
            set code -1
        }
    }
    return [list $code $output]
}

# Read one rule's count and worst figure from a single case
proc rule {name case} {
    lassign [measure $case] code output
    if {$code != 0} {
        return "exit $code: $output"
    }
    if {![regexp -line "^\\s+[string map {. \\.} $name]\\s+(\\d+)\\s+(\\S+)\\s" $output -> count worst]} {
        return "no row for $name"
    }
    list $count $worst
}

# Read the two totals, which must be the last lines
proc totals {output} {
    set lines [lrange [split [string trim $output] \n] end-1 end]
    if {![regexp {^rules_lu_b = (\d+)$} [lindex $lines 0] -> latchup]} {
        return "no totals"
    }
    if {![regexp {^rules_wide_space = (\d+)$} [lindex $lines 1] -> wide]} {
        return "no totals"
    }
    list $latchup $wide
}

# Read one printed figure
proc printed {name output} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "no $name"
    }
    return $value
}

# Tell whether a run failed and withheld its totals
proc refused {args} {
    lassign [measure {*}$args] code output
    list [expr {$code != 0}] [regexp {rules_lu_b|rules_wide_space|rules_tie_max_um|rules_space_margin_um} $output]
}

# LU.b

test lu-near {N+ 15 um from a tie passes, its far side 16 um away} -body {
    rule LU.b lu_near
} -result {0 16.000}

test lu-far {N+ 25 um from a tie fails once} -body {
    rule LU.b lu_far
} -result {1 26.000}

test lu-19 {N+ whose far side is 19 um from a tie passes} -body {
    lassign [measure lu_19] code output
    list $code [rule LU.b lu_19] [printed rules_tie_max_um $output]
} -result {0 {0 19.000} 19.000}

test lu-21 {N+ whose far side is 21 um from a tie fails} -body {
    lassign [measure lu_21] code output
    list $code [rule LU.b lu_21] [printed rules_tie_max_um $output]
} -result {0 {1 21.000} 21.000}

test lu-nwell {N+ inside NWell needs no substrate tie} -body {
    rule LU.b lu_nwell
} -result {0 -}

test lu-untied {N+ in a cell without ties fails} -body {
    rule LU.b lu_untied
} -result {1 inf}

test lu-order {the farthest of two failing areas, in either order} -body {
    list [rule LU.b lu_order_a] [rule LU.b lu_order_b]
} -result {{2 33.000} {2 33.000}}

# Wide-line spacing

test m1-close {0.4 um Metal1 at 0.21 um over 2 um fails} -body {
    rule M1.e m1_close
} -result {1 0.210}

test m1-clear {0.4 um Metal1 at 0.23 um passes} -body {
    rule M1.e m1_clear
} -result {0 -}

test margin-clear {a neighbour 0.23 um beside a wide Metal1 line leaves a 0.01 um margin} -body {
    printed rules_space_margin_um [lindex [measure m1_clear] 1]
} -result 0.010

test margin-close {a neighbour 0.21 um beside a wide Metal1 line leaves a -0.01 um margin} -body {
    printed rules_space_margin_um [lindex [measure m1_close] 1]
} -result -0.010

test margin-files {the margin and the tie distance are the worst over files, in either order} -body {
    set first [lindex [measure m1_clear m1_close lu_19 lu_21] 1]
    set second [lindex [measure lu_21 lu_19 m1_close m1_clear] 1]
    list [printed rules_space_margin_um $first] [printed rules_tie_max_um $first] \
        [printed rules_space_margin_um $second] [printed rules_tie_max_um $second]
} -result {-0.010 21.000 -0.010 21.000}

test m1-short {a 0.8 um run is too short for the wide rule} -body {
    rule M1.e m1_short
} -result {0 -}

test m1-facing {two wide lines facing each other make one violation} -body {
    rule M1.e m1_facing
} -result {1 0.210}

test m1-jog {a neighbour that jogs along the line is one run} -body {
    rule M1.e m1_jog
} -result {1 0.200}

test m1-corner {a neighbour off the line's corner has no parallel run} -body {
    rule M1.e m1_corner
} -result {0 -}

test m1-width-at {a Metal1 line of exactly 0.3 um is not wide} -body {
    rule M1.e m1_width_at
} -result {0 -}

test m1-width-over {a Metal1 line of 0.31 um is wide} -body {
    rule M1.e m1_width_over
} -result {1 0.210}

test m1-run-at {a run of exactly 1 um is not above 1 um} -body {
    rule M1.e m1_run_at
} -result {0 -}

test m1-run-over {a run of 1.01 um is above 1 um} -body {
    rule M1.e m1_run_over
} -result {1 0.210}

test m1-order {the smallest of two failing spaces, in either order} -body {
    list [rule M1.e m1_order_a] [rule M1.e m1_order_b]
} -result {{2 0.200} {2 0.200}}

test m2-close {0.5 um Metal2 at 0.23 um fails} -body {
    rule M2.e m2_close
} -result {1 0.230}

test m2-clear {0.5 um Metal2 at 0.25 um passes} -body {
    rule M2.e m2_clear
} -result {0 -}

test m2-width-at {a Metal2 line of exactly 0.39 um is not wide} -body {
    rule M2.e m2_width_at
} -result {0 -}

test m4-edges {0.5 um Metal4 at 0.23 um fails and at 0.25 um passes} -body {
    list [rule M4.e m4_close] [rule M4.e m4_clear]
} -result {{1 0.230} {0 -}}

test m5-edges {0.5 um Metal5 at 0.23 um fails and at 0.25 um passes} -body {
    list [rule M5.e m5_close] [rule M5.e m5_clear]
} -result {{1 0.230} {0 -}}

test m3-wide-edges {12 um Metal3 over 12 um at 0.59 um fails the 0.6 um rule and at 0.61 um passes} -body {
    list [rule M3.f m3_wide_close] [rule M3.f m3_wide_clear]
} -result {{1 0.590} {0 -}}

test m3-wide-at {a Metal3 line of exactly 10 um is not wide for the 0.6 um rule} -body {
    list [rule M3.e m3_wide_at] [rule M3.f m3_wide_at]
} -result {{0 -} {0 -}}

test m3-wide {12 um Metal3 at 0.5 um over 12 um fails the 0.6 um rule only} -body {
    list [rule M3.e m3_wide] [rule M3.f m3_wide]
} -result {{0 -} {1 0.500}}

test tm2-close {6 um TopMetal2 at 4 um over 60 um fails} -body {
    rule TM2.bR tm2_close
} -result {1 4.000}

test tm2-edges {6 um TopMetal2 over 60 um at 4.99 um fails and at 5.01 um passes} -body {
    list [rule TM2.bR tm2_edge_close] [rule TM2.bR tm2_edge_clear]
} -result {{1 4.990} {0 -}}

test tm2-run-at {a TopMetal2 run of exactly 50 um is not above 50 um} -body {
    rule TM2.bR tm2_run_at
} -result {0 -}

test tm2-inductor {TopMetal2 under IND is left out} -body {
    rule TM2.bR tm2_inductor
} -result {0 -}

# Totals and refusals

test totals-sum {totals add up over files} -body {
    lassign [measure lu_far m1_close m1_order_a] code output
    list $code [totals $output]
} -result {0 {1 3}}

test refuse-missing {a missing file fails without totals} -body {
    refused missing
} -result {1 0}

test refuse-garbled {a garbled file fails without totals} -body {
    refused garbled
} -result {1 0}

test refuse-empty {a library without a cell fails} -body {
    refused no_cell
} -result {1 0}

test refuse-activ {a cell without Activ fails} -body {
    refused no_activ
} -result {1 0}

test refuse-mixed {one missing file among good ones withholds the totals} -body {
    refused lu_near missing m1_close
} -result {1 0}

test refuse-none {no file at all is an error} -body {
    lassign [measure] code output
    expr {$code != 0}
} -result 1

# Drawn cells named by a simulated netlist
proc netlistRun {text} {
    set file [file join $::cases cells.spice]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {exec tclsh [file join $::root layout rules.tcl] -netlist $file -layouts $::cases 2>@1} output]
    list $status [totals $output]
}

test netlist-extracted {the extracted cells of a netlist are measured} -body {
    netlistRun "* The cells of bench rules\n* lu_far, extracted by Magic\n.subckt lu_far a b\n.ends\n* lu_near, extracted by Magic\n"
} -result {0 {1 0}}

test netlist-schematic {a netlist with no extracted cell has nothing to measure and fails} -body {
    lindex [netlistRun "* The cells of bench rules\n* lu_far, schematic\n.subckt lu_far a b\n.ends\n"] 0
} -result 1

test netlist-missing-layout {an extracted cell without its GDS fails} -body {
    netlistRun "* nosuchcell, extracted by Magic\n"
} -result {1 {no totals}}

test netlist-missing {a missing netlist fails} -body {
    set status [catch {exec tclsh [file join $::root layout rules.tcl] -netlist [file join $::cases none.spice] 2>@1}]
} -result 1

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
puts "rules.test: $passed passed, $failed failed, $skipped skipped"
if {$failed > 0 || $skipped > 0 || $passed == 0} {
    exit 1
}
