# Model fit and parameter file tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases model]
source [file join $here .. model model.tcl]
set work [file join $here .. build tests model]
file delete -force $work
file mkdir $work

# Evaluate the model's equations for a synthetic table
proc equation {parameters name code supply temperature} {
    set dv [expr {$supply - 1.2}]
    set dt [expr {$temperature - 27.0}]
    if {$name eq "iptat"} {
        return [expr {[dict get $parameters ptat_ua]
            * (1.0 + [dict get $parameters supply1_iptat] * $dv + [dict get $parameters supply2_iptat] * $dv * $dv)
            * (1.0 + [dict get $parameters temp1_iptat] * $dt + [dict get $parameters temp2_iptat] * $dt * $dt)}]
    }
    set removed 0.0
    for {set b 0} {$b < 5} {incr b} {
        if {($code >> $b) & 1} {
            set removed [expr {$removed + [dict get $parameters trim_g$b]}]
        }
    }
    set core [expr {[dict get $parameters core_ua] / (1.0 - $removed)}]
    if {$name eq "core_ua"} {
        return $core
    }
    return [expr {$core * [dict get $parameters ratio_$name]
        * (1.0 + [dict get $parameters supply1_$name] * $dv + [dict get $parameters supply2_$name] * $dv * $dv)
        * (1.0 + [dict get $parameters temp1_$name] * $dt + [dict get $parameters temp2_$name] * $dt * $dt)}]
}

# Read a parameter file into a dict
proc read_parameters {file} {
    set parameters {}
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 2 && ![string match #* $line]} {
            dict set parameters {*}$line
        }
    }
    close $channel
    return $parameters
}

# Build the table of readings that the fit expects
proc synthetic_table {parameters} {
    set table {}
    foreach point [krevo::model::fit_points] {
        lassign $point code supply temperature
        set entry {}
        foreach name [list core_ua {*}$krevo::model::outputs iptat] {
            dict set entry $name [equation $parameters $name $code $supply $temperature]
        }
        dict set table [krevo::model::key $code $supply $temperature] $entry
    }
    return $table
}

set good [file join $cases good.par]
set known [read_parameters $good]

# Largest relative difference between two parameter sets
proc parameter_error {fitted known} {
    set worst 0.0
    dict for {name value} $known {
        set error [expr {abs([dict get $fitted $name] - $value) / max(abs($value), 1e-9)}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

test fit-recovers "the fit recovers every known parameter from a synthetic table" -body {
    set fitted [krevo::model::fit [synthetic_table $known] [dict get $known wake_ns] \
        [dict get $known standby_wake_ns] [dict get $known ptat_wake_ns] [dict get $known ptat_standby_wake_ns]]
    list [dict size $fitted] [expr {[parameter_error $fitted $known] < 1e-9}]
} -result {50 1}

test fit-swapped-outputs "outputs with swapped readings give swapped parameters" -body {
    set table [synthetic_table $known]
    dict for {key entry} $table {
        set sink [dict get $entry isink0]
        dict set entry isink0 [dict get $entry isource1]
        dict set entry isource1 $sink
        dict set table $key $entry
    }
    set fitted [krevo::model::fit $table 800 300 900 400]
    list [expr {abs([dict get $fitted ratio_isink0] - [dict get $known ratio_isource1]) < 1e-9}] \
        [expr {abs([dict get $fitted temp2_isource1] - [dict get $known temp2_isink0]) < 1e-15}]
} -result {1 1}

test fit-missing-point "a missing fit point stops the fit" -body {
    set table [dict remove [synthetic_table $known] [krevo::model::key 4 1.2 27]]
    krevo::model::fit $table 800 300 900 400
} -returnCodes error -match glob -result "*no reading at code 4*"

foreach {name value} {empty {} word failed nan NaN negative -8.0} {
    test fit-garbled-$name "a garbled reading ($name) stops the fit" -body {
        set table [synthetic_table $known]
        dict set table [krevo::model::key 16 1.08 27] isource0 $value
        krevo::model::fit $table 800 300 900 400
    } -returnCodes error -match glob -result "*isource0 = *is not a positive finite current*"
}

test fit-bad-wake "a wake time that is not a positive number stops the fit" -body {
    krevo::model::fit [synthetic_table $known] failed 300 900 400
} -returnCodes error -match glob -result "wake time \"failed\" ns *"

test fit-no-standby-wake "a fit without a standby wake time stops" -body {
    krevo::model::fit [synthetic_table $known] 800
} -returnCodes error -match glob -result "wrong # args*standby_wake_ns*"

test fit-no-ptat-wake "a fit without the iptat wake times stops" -body {
    krevo::model::fit [synthetic_table $known] 800 300
} -returnCodes error -match glob -result "wrong # args*ptat_wake_ns ptat_standby_wake_ns*"

test fit-bad-ptat-wake "an iptat wake time that is not positive stops the fit" -body {
    krevo::model::fit [synthetic_table $known] 800 300 900 0
} -returnCodes error -match glob -result "iptat standby wake time \"0\" ns is not a positive number"

test fit-ptat-absolute "iptat is fitted as an absolute current, free of the core current" -body {
    set table [synthetic_table $known]
    dict for {key entry} $table {
        dict set entry core_ua [expr {2.0 * [dict get $entry core_ua]}]
        dict set table $key $entry
    }
    set fitted [krevo::model::fit $table 800 300 900 400]
    list [dict get $fitted ptat_ua] [expr {abs([dict get $fitted temp1_iptat] - 0.0036) < 1e-12}]
} -result {9.5 1}

test fit-ptat-missing "a missing iptat reading stops the fit" -body {
    set table [synthetic_table $known]
    dict unset table [krevo::model::key 16 1.2 -40] iptat
    krevo::model::fit $table 800 300 900 400
} -returnCodes error -match glob -result "*at code 16, 1.2 V, -40.0 C has no iptat*"

foreach {name value} {empty {} word failed zero 0 negative -300} {
    test fit-bad-standby-wake-$name "a standby wake time ($name) that is not positive stops the fit" -body {
        krevo::model::fit [synthetic_table $known] 800 $value 900 400
    } -returnCodes error -match glob -result "standby wake time \"$value\" ns is not a positive number"
}

# The parameter file that the fit writes
test write-order "the parameter file gives both wake times after the core current" -body {
    set file [file join $work written.par]
    krevo::model::write_parameters $file $known "written by the model tests"
    set names {}
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 2 && ![string match #* $line]} {
            lappend names [lindex $line 0]
        }
    }
    close $channel
    list [llength $names] [lrange $names 0 3] [lrange $names end-6 end-4] \
        [expr {[parameter_error [read_parameters $file] $known] < 1e-8}]
} -result {50 {core_ua wake_ns standby_wake_ns trim_g0} {ptat_ua ptat_wake_ns ptat_standby_wake_ns} 1}

# Trim steps from the fitted shares
test dnl-binary "binary shares give even steps" -body {
    format %.6f [krevo::model::trim_dnl $known]
} -result 0.000000

test dnl-short-msb "a 16-unit segment one unit short leaves one step empty" -body {
    format %.6f [krevo::model::trim_dnl [dict replace $known trim_g4 0.15]]
} -result 1.000000

test dnl-long-low "a 2-unit segment half a unit long shortens the step to code 4 most" -body {
    set shares [dict replace $known trim_g1 0.025]
    set mean [expr {0.315 / 31}]
    expr {abs([krevo::model::trim_dnl $shares] - (1.0 - 0.005 / $mean)) < 1e-9}
} -result 1

# The worst output difference
foreach {order model} {first {isink0 10.3 isink1 10.1} second {isink0 10.1 isink1 10.3}} {
    test worst-$order "the worst difference is found with it in the $order place" -body {
        lassign [krevo::model::worst_difference $model {isink0 10.0 isink1 10.0} {isink0 isink1}] worst where
        list [format %.3f $worst] [expr {[dict get $model $where] == 10.3}]
    } -result {3.000 1}
}

test worst-below "a model reading below the transistors counts as much as one above" -body {
    format %.3f [lindex [krevo::model::worst_difference {isink0 9.7} {isink0 10.0} isink0] 0]
} -result 3.000

test worst-garbled "a garbled transistor reading stops the comparison" -body {
    krevo::model::worst_difference {isink0 9.7} {isink0 failed} isink0
} -returnCodes error -match glob -result "*not a comparison*"

# The model in Icarus against its equations
test model-equations "the model gives the equations' currents" -body {
    set points {{0 1.2 27} {21 1.1 50} {31 1.32 -40} {10 1.08 85}}
    set worst 0.0
    foreach reading [krevo::model::run $good $points $work equations] point $points {
        foreach name [list {*}$krevo::model::outputs iptat] {
            set expected [equation $known $name {*}$point]
            set worst [expr {max($worst, abs([dict get $reading $name] / $expected - 1.0))}]
        }
    }
    expr {$worst < 1e-5}
} -result 1

test model-order "the model's outputs keep their own parameters" -body {
    set reading [lindex [krevo::model::run $good {{16 1.2 27}} $work order] 0]
    expr {[dict get $reading itest] > [dict get $reading isource1]
        && [dict get $reading isource1] > [dict get $reading isink0]}
} -result 1

test model-ptat-code "iptat does not follow the trim code" -body {
    set readings [krevo::model::run $good {{0 1.2 27} {31 1.2 27}} $work ptat_code]
    list [format %.4f [dict get [lindex $readings 0] iptat]] [format %.4f [dict get [lindex $readings 1] iptat]] \
        [expr {[dict get [lindex $readings 1] isink0] > [dict get [lindex $readings 0] isink0]}]
} -result {9.5000 9.5000 1}

test model-ptat-wakes "iptat wakes in its own times, cold and from standby, at any code" -body {
    set times [krevo::model::wakes $good {{0 0} {0 1} {31 1}} $work]
    lmap wake {{0 0} {0 1} {31 1}} {
        list [format %.0f [dict get $times $wake iptat]] [expr {[dict get $times $wake outputs] != [dict get $times $wake iptat]}]
    }
} -result {{900 1} {400 1} {400 1}}

# Parameter files the model must refuse
test model-missing-file "a missing parameter file stops the model" -body {
    krevo::model::run [file join $cases absent.par] {{16 1.2 27}} $work missing
} -returnCodes error -match glob -result "*cannot open parameter file*"

foreach {case message} {
    garbled_value "*core_ua = \"8.O\" is not a finite number*"
    not_finite "*ratio_isource0 = \"nan\" is not a finite number*"
    missing_key "*has no trim_g3*"
    truncated "*gives 18 of the 50 parameters*"
    unknown_key "*unknown parameter trim_g5*"
    repeated_key "*repeats wake_ns*"
    missing_standby "*has no standby_wake_ns*"
    zero_standby "*needs a positive core_ua, wake_ns and standby_wake_ns*"
} {
    test model-$case "the model refuses $case.par" -body {
        krevo::model::run [file join $cases $case.par] {{16 1.2 27}} $work $case
    } -returnCodes error -match glob -result $message
}

foreach {case message} {
    missing_ptat "*has no temp1_iptat*"
    zero_ptat "*needs a positive ptat_ua, ptat_wake_ns and ptat_standby_wake_ns*"
    zero_ptat_wake "*needs a positive ptat_ua, ptat_wake_ns and ptat_standby_wake_ns*"
} {
    test model-$case "the model refuses $case.par" -body {
        krevo::model::run [file join $cases $case.par] {{16 1.2 27}} $work $case
    } -returnCodes error -match glob -result $message
}

set total $::tcltest::numTests(Total)
set bad [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
if {$total == 0 || $bad} {
    exit 1
}
