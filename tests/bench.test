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
draw_mv = -1.2500000000e-01
}

test figures-known {values are read with their sign and scale} -body {
    set result [krevo::run::figures $log {itest_ua draw_mv}]
    list [dict get $result itest_ua] [dict get $result draw_mv]
} -result {9.747771 -0.125}

test figures-meas-line {a meas line with a range is not taken as a figure} -body {
    krevo::run::figures $log itest
} -returnCodes error -result {ngspice printed no itest}

test figures-missing {a figure that ngspice never printed fails} -body {
    krevo::run::figures $log {itest_ua isource1_ua}
} -returnCodes error -result {ngspice printed no isource1_ua}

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

# Mismatch draw check
test draw-same {the same draw passes} -body {
    krevo::run::same_draw -0.125 {draw_mv -0.125}
} -result {}

test draw-changed {a changed draw fails} -body {
    krevo::run::same_draw -0.125 {draw_mv 0.25}
} -returnCodes error -result {mismatch draw changed between runs: -0.125 mV, then 0.25 mV}

# Deck bits for a code
test deck-bits {code 22 drives trim4, trim2 and trim1} -setup {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
    set file [makeFile {} deck.sp]
} -body {
    krevo::run::deck $file 22 0 1.2 1.2 27
    set channel [open $file]
    set text [read $channel]
    close $channel
    lmap pin {t4 t3 t2 t1 t0} {regexp "V$pin $pin 0 (\\S+)" $text -> level; set level}
} -cleanup {
    removeFile deck.sp
} -result {1.2 0.0 1.2 1.2 0.0}

# Report and fail on any miss
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
puts "bench.test: $passed passed, $failed failed, $skipped skipped"
if {$failed > 0 || $skipped > 0 || $passed == 0} {
    exit 1
}
