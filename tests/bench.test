# Command-bench measurement tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench krevo_run.tcl]
configure -verbose {pass skip error}

# ngspice log with a known answer
set log {
Circuit: krevo command-bench run at code 16
No. of Data Rows : 1513
itest               =  -9.747771e-06 from=  2.500000e-06 to=  3.000000e-06
itest_ua = 9.7477710000e+00
isink0_ua = 9.7477710000e+00
isource1_ua = 1.0125000000e+01
}

test figures-known {values are read with their sign and scale} -body {
    set result [krevo::run::figures $log {itest_ua isource1_ua}]
    list [dict get $result itest_ua] [dict get $result isource1_ua]
} -result {9.747771 10.125}

test figures-meas-line {a meas line with a range is not taken as a figure} -body {
    krevo::run::figures $log itest
} -returnCodes error -result {ngspice printed no itest}

test figures-missing {a figure that ngspice never printed fails} -body {
    krevo::run::figures $log {itest_ua isource0_ua}
} -returnCodes error -result {ngspice printed no isource0_ua}

test figures-garbled {a word in place of a number fails} -body {
    krevo::run::figures "itest_ua = failed\n" itest_ua
} -returnCodes error -result {ngspice printed itest_ua = failed, which is not a finite number}

test figures-nan {nan fails} -body {
    krevo::run::figures "itest_ua = nan\n" itest_ua
} -returnCodes error -match glob -result {*not a finite number}

test figures-empty {an empty log fails} -body {
    krevo::run::figures "" itest_ua
} -returnCodes error -result {ngspice printed no itest_ua}

# Worst error, with the worst output first and last
test worst-first {the worst output is found when it comes first} -body {
    krevo::run::worst_error {isink0 8.0 isink1 10.5 isource0 9.9} 10.0
} -result 20.0

test worst-last {the worst output is found when it comes last} -body {
    krevo::run::worst_error {isink0 10.5 isink1 9.9 isource0 12.5} 10.0
} -result 25.0

test worst-sign {an output below target counts as much as one above} -body {
    list [krevo::run::worst_error {a 9.0 b 10.5} 10.0] [krevo::run::worst_error {a 10.5 b 11.0} 10.0]
} -result {10.0 10.0}

test worst-scale {the error is a percentage of the target} -body {
    krevo::run::worst_error {a 5.0} 10.0
} -result 50.0

test worst-empty {no currents fails} -body {
    krevo::run::worst_error {} 10.0
} -returnCodes error -result {no currents to judge}

test worst-garbled {a garbled current fails} -body {
    krevo::run::worst_error {a 9.9 b {}} 10.0
} -returnCodes error -result {b =  is not a number}

# Analysis temperature
test temperature-known {the temperature ngspice reports is accepted} -body {
    krevo::run::check_temperature "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n" 85
} -result {}

test temperature-wrong {a run at another temperature fails} -body {
    krevo::run::check_temperature "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" -40
} -returnCodes error -result {ngspice ran at 27.000000 C, not -40 C}

test temperature-missing {output with no analysis fails} -body {
    krevo::run::check_temperature "No. of Data Rows : 1513\n" 27
} -returnCodes error -result {ngspice reported no analysis temperature}

# Failed runs
test failure-clean {a clean run has no failure} -body {
    krevo::run::failure "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1513\n"
} -result {}

test failure-error {an ngspice error voids the run} -body {
    krevo::run::failure "ok\nError: no such device or model name n.xtb.xm1\n"
} -result {Error: no such device or model name n.xtb.xm1}

test failure-timestep {a stopped transient voids the run} -body {
    krevo::run::failure "doAnalyses: TRAN:  Timestep too small; time = 5.002e-07\ntran simulation(s) aborted\n"
} -result {doAnalyses: TRAN:  Timestep too small; time = 5.002e-07}

# Session deck
proc sessionDeck {cells} {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) [makeFile $cells cells.spice]
    set file [makeFile {} deck.sp]
    krevo::run::deck $file
    set channel [open $file]
    set text [read $channel]
    close $channel
    removeFile deck.sp
    removeFile cells.spice
    return $text
}

test deck-top {the project's top level is read when the netlist has none} -body {
    regexp {netlist/krevo_bias\.spice} [sessionDeck ".subckt krevo_core vdd vss\n.ends\n"]
} -result 1

test deck-drawn-top {a drawn top in the netlist replaces the project's own} -body {
    regexp {netlist/krevo_bias\.spice} [sessionDeck ".SUBCKT krevo_bias vdd vss\n.ends\n"]
} -result 0

test deck-bits {the trim pins follow the code parameter} -body {
    set text [sessionDeck ".subckt krevo_core vdd vss\n.ends\n"]
    lmap pin {t4 t3 t2 t1 t0} {regexp "V$pin $pin 0 \\{bit\\d\\*digital\\}" $text}
} -result {1 1 1 1 1}

# Report and fail on any miss
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
puts "bench.test: $passed passed, $failed failed, $skipped skipped"
if {$failed > 0 || $skipped > 0 || $passed == 0} {
    exit 1
}
