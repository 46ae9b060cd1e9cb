# Trim search tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. trim trim.tcl]
source $script

# Table-driven stand-in for the tester
namespace eval tester {
    variable table {}
    variable calls {}
}

proc tester::measure {code} {
    variable table
    variable calls
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "tester asked for trim code \"$code\""
    }
    lappend calls $code
    return [lindex $table $code]
}

proc tester::linear {offset slope} {
    set table {}
    for {set code 0} {$code < 32} {incr code} {
        lappend table [expr {$offset + $slope * $code}]
    }
    return $table
}

# Replace entries given as code value pairs
proc tester::patch {table args} {
    foreach {code value} $args {
        lset table $code $value
    }
    return $table
}

proc tester::load {name} {
    set channel [open [file join $::here cases trim $name]]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set table {}
    foreach line $lines {
        if {[string match #* $line]} {
            continue
        }
        if {![string is double -strict $line]} {
            error "$name: cannot parse line \"$line\""
        }
        lappend table [string trim $line]
    }
    if {[llength $table] != 32} {
        error "$name: [llength $table] readings, 32 expected"
    }
    return $table
}

proc tester::run {values args} {
    variable table $values
    variable calls {}
    return [krevo::trim::search tester::measure {*}$args]
}

# Run the search and report code, reading and step
proc tester::result {table args} {
    set result [run $table {*}$args]
    return [list [dict get $result code] [dict get $result reading] \
            [format %.6g [dict get $result step]]]
}

# Run the search and report the failure
proc tester::failure {table args} {
    if {![catch {run $table {*}$args} message options]} {
        return "no error"
    }
    return [list [lrange [dict get $options -errorcode] 0 2] $message]
}

# Brute-force nearest code, the lower one on a tie
proc tester::nearest {table target} {
    set best 0
    for {set code 1} {$code < 32} {incr code} {
        if {abs([lindex $table $code] - $target) < abs([lindex $table $best] - $target)} {
            set best $code
        }
    }
    return $best
}

# Check the measurement log of the last run against its result
proc tester::audit {result} {
    variable calls
    set problems {}
    if {[llength $calls] > 6} {
        lappend problems "[llength $calls] readings"
    }
    if {[llength [lsort -unique -integer $calls]] != [llength $calls]} {
        lappend problems "repeated codes in $calls"
    }
    if {[dict keys [dict get $result readings]] ne $calls} {
        lappend problems "readings [dict keys [dict get $result readings]] against calls $calls"
    }
    return $problems
}

set ramp [tester::linear 8.0 0.125]

# Known answers
test trim-1.1 {linear ramp crosses the target exactly at code 16} {
    tester::result $ramp
} {16 10.0 0.125}

test trim-1.2 {linear ramp search order and readings} {
    dict get [tester::run $ramp] readings
} {16 10.0 24 11.0 20 10.5 18 10.25 17 10.125}

test trim-1.3 {binary-weighted table keeps the lower code} {
    tester::result [tester::load weighted.txt]
} {22 9.88 0.27}

test trim-1.4 {curved table keeps the upper code} {
    set result [tester::run [tester::load curved.txt]]
    list [dict get $result code] [dict get $result reading] [dict keys [dict get $result readings]]
} {14 10.0478 {16 8 12 14 13}}

test trim-1.5 {target option moves the answer} {
    tester::result $ramp -target 12.0
} {31 11.875 0.125}

test trim-1.6 {reading at the target keeps the bit} {
    tester::result [tester::patch $ramp 24 10.0 25 10.0625]
} {24 10.0 0.0625}

# Choice between the two final codes
test trim-2.1 {target 0.9 step above code 16 picks code 17} {
    tester::result [tester::linear 7.8875 0.125]
} {17 10.0125 0.125}

test trim-2.2 {target 0.1 step above code 16 keeps code 16} {
    tester::result [tester::linear 7.9875 0.125]
} {16 9.9875 0.125}

test trim-2.3 {target 0.9 step above code 16 set by option} {
    tester::result $ramp -target 10.1125
} {17 10.125 0.125}

test trim-2.4 {lower code nearer with unequal neighbours} {
    lrange [tester::result [tester::patch $ramp 16 9.95 17 10.15]] 0 1
} {16 9.95}

test trim-2.5 {upper code nearer with unequal neighbours} {
    lrange [tester::result [tester::patch $ramp 16 9.88 17 10.04]] 0 1
} {17 10.04}

test trim-2.6 {tie keeps the lower code} {
    tester::result [tester::linear 7.9375 0.125]
} {16 9.9375 0.125}

test trim-2.7 {search ending at code 0 can still pick code 1} {
    set result [tester::run [tester::patch [tester::linear 9.95 0.125] 0 9.0]]
    list [dict get $result code] [format %.6g [dict get $result step]] \
        [dict keys [dict get $result readings]]
} {1 1.075 {16 8 4 2 1 0}}

# Edge codes
test trim-3.1 {target half a step below code 0} {
    set result [tester::run [tester::linear 10.0625 0.125]]
    list [dict get $result code] [dict get $result reading] [dict get $result step] \
        [dict keys [dict get $result readings]]
} {0 10.0625 0.125 {16 8 4 2 1 0}}

test trim-3.2 {target half a step above code 31} {
    set result [tester::run [tester::linear [expr {9.9375 - 31 * 0.125}] 0.125]]
    list [dict get $result code] [dict get $result reading] [dict get $result step] \
        [dict keys [dict get $result readings]]
} {31 9.9375 0.125 {16 24 28 30 31}}

test trim-3.3 {exactly one step from the target passes} {
    tester::result [tester::linear 10.125 0.125]
} {0 10.125 0.125}

test trim-3.4 {one and a half steps from the target fails} {
    tester::failure [tester::linear 10.1875 0.125]
} {{KREVO TRIM RANGE} {trim code 0 reads 10.1875 uA, 0.1875 uA from the 10.0 uA target, which is more than one step (0.125 uA)}}

test trim-3.5 {table above the target by several steps fails} {
    tester::failure [tester::linear 10.5 0.125]
} {{KREVO TRIM RANGE} {trim code 0 reads 10.5 uA, 0.5 uA from the 10.0 uA target, which is more than one step (0.125 uA)}}

test trim-3.6 {table below the target by several steps fails} {
    tester::failure [tester::linear 5.0 0.125]
} {{KREVO TRIM RANGE} {trim code 31 reads 8.875 uA, -1.125 uA from the 10.0 uA target, which is more than one step (0.125 uA)}}

test trim-3.7 {falling pair at code 0 is rejected} {
    tester::failure [tester::patch [tester::linear 10.5 0.125] 0 12.0]
} {{KREVO TRIM MONOTONIC} {trim codes 0 and 1 read 12.0 and 10.625 uA, itest must rise with the code}}

test trim-3.8 {falling pair at code 31 is rejected} {
    tester::failure [tester::patch [tester::linear 5.0 0.125] 31 8.0]
} {{KREVO TRIM MONOTONIC} {trim codes 30 and 31 read 8.75 and 8.0 uA, itest must rise with the code}}

test trim-3.9 {flat pair is rejected} {
    tester::failure [tester::patch [tester::linear 10.5 0.125] 0 10.625]
} {{KREVO TRIM MONOTONIC} {trim codes 0 and 1 read 10.625 and 10.625 uA, itest must rise with the code}}

# Bad readings
foreach {name value message} {
    empty   {}       {trim code 16 returned no itest reading}
    blank   { }      {trim code 16 returned no itest reading}
    failed  failed   {trim code 16 returned itest reading "failed", which is not a number}
    unit    {12 uA}  {trim code 16 returned itest reading "12 uA", which is not a number}
    list    {10 10}  {trim code 16 returned itest reading "10 10", which is not a number}
    nan     nan      {trim code 16 returned itest reading "nan", which is not finite}
    inf     inf      {trim code 16 returned itest reading "inf", which is not finite}
    overflow 1e400   {trim code 16 returned itest reading "1e400", which is not finite}
    low     1.5      {trim code 16 returned itest reading 1.5 uA, outside the limits 2.0 to 20.0 uA}
    high    25       {trim code 16 returned itest reading 25 uA, outside the limits 2.0 to 20.0 uA}
    negative -10     {trim code 16 returned itest reading -10 uA, outside the limits 2.0 to 20.0 uA}
} {
    test trim-4.$name "reading \"$value\" at the first code stops the search" {
        list [tester::failure [tester::patch $ramp 16 $value]] $tester::calls
    } [list [list {KREVO TRIM READING} $message] 16]
}

test trim-4.last {bad reading at the sixth code stops the search} {
    list [tester::failure [tester::patch [tester::linear 9.95 0.125] 0 failed]] $tester::calls
} {{{KREVO TRIM READING} {trim code 0 returned itest reading "failed", which is not a number}} {16 8 4 2 1 0}}

test trim-4.middle {bad reading inside the search stops it} {
    list [tester::failure [tester::patch $ramp 18 nan]] $tester::calls
} {{{KREVO TRIM READING} {trim code 18 returned itest reading "nan", which is not finite}} {16 24 20 18}}

test trim-4.limits {readings of exactly 2 and 20 uA are accepted} {
    set low [tester::result [tester::linear 2.0 0.0625] -target 2.03]
    set high [tester::result [tester::linear [expr {20.0 - 31 * 0.0625}] 0.0625] -target 19.99]
    list [lrange $low 0 1] [lrange $high 0 1]
} {{0 2.0} {31 20.0}}

test trim-4.window {reading limits follow the options} {
    tester::failure $ramp -low 9.0 -high 10.5
} {{KREVO TRIM READING} {trim code 24 returned itest reading 11.0 uA, outside the limits 9.0 to 10.5 uA}}

test trim-4.error {tester error reaches the caller} {
    list [catch {krevo::trim::search {error "tester timeout"}} message] $message
} {1 {tester timeout}}

# Options
test trim-5.1 {unknown option} {
    tester::failure $ramp -goal 10
} {{KREVO TRIM OPTION} {unknown option "-goal", must be -target, -low or -high}}

test trim-5.2 {option without a value} {
    tester::failure $ramp -target
} {{KREVO TRIM OPTION} {option "-target" has no value}}

test trim-5.3 {target that is not a number} {
    tester::failure $ramp -target 10uA
} {{KREVO TRIM OPTION} {option -target must be a finite number of uA, not "10uA"}}

test trim-5.4 {target outside the reading limits} {
    tester::failure $ramp -target 25
} {{KREVO TRIM OPTION} {target 25.0 uA lies outside the reading limits 2.0 to 20.0 uA}}

test trim-5.5 {empty reading limits} {
    tester::failure $ramp -low 12 -high 12
} {{KREVO TRIM OPTION} {reading limits 12.0 to 12.0 uA are empty}}

# Measurement count
test trim-6.1 {every target across the linear ramp} {
    set problems {}
    for {set index -2} {$index <= 31 * 8 + 2} {incr index} {
        set target [expr {8.0 + 0.015625 * $index}]
        set result [tester::run $ramp -target $target]
        set expected [tester::nearest $ramp $target]
        if {[dict get $result code] != $expected} {
            lappend problems "target $target: code [dict get $result code], expected $expected"
        }
        foreach problem [tester::audit $result] {
            lappend problems "target $target: $problem"
        }
    }
    set problems
} {}

test trim-6.2 {every target across the case tables} {
    set problems {}
    foreach name {weighted.txt curved.txt} {
        set table [tester::load $name]
        set first [lindex $table 0]
        set span [expr {[lindex $table end] - $first}]
        for {set index 0} {$index <= 200} {incr index} {
            set target [expr {$first + $span * $index / 200.0}]
            set result [tester::run $table -target $target]
            set expected [tester::nearest $table $target]
            if {[dict get $result code] != $expected} {
                lappend problems "$name target $target: code [dict get $result code], expected $expected"
            }
            foreach problem [tester::audit $result] {
                lappend problems "$name target $target: $problem"
            }
        }
    }
    set problems
} {}

test trim-6.3 {worst case takes six readings} {
    tester::run [tester::linear 9.95 0.125]
    llength $tester::calls
} 6

# Command line
proc tester::command {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        # Drop the note that exec adds for a non-zero exit
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

test trim-7.1 {command line prints the chosen code} {
    tester::command {*}[tester::load curved.txt]
} {0 {code 14 reading 10.0478 uA}}

test trim-7.2 {command line fails on a part outside the trim range} {
    tester::command {*}[tester::linear 10.5 0.125]
} {1 {trim code 0 reads 10.5 uA, 0.5 uA from the 10.0 uA target, which is more than one step (0.125 uA)}}

test trim-7.3 {command line needs 32 readings} {
    tester::command {*}[lrange $ramp 0 30]
} {2 {usage: tclsh trim.tcl CODE0 ... CODE31 (itest in uA)}}

# Report and exit status
set total $::tcltest::numTests(Total)
set bad [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
if {$total == 0 || $bad} {
    exit 1
}
