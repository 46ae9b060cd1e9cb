# Krevo trim search

namespace eval krevo::trim {
    namespace export search
    variable bits 5
}

proc krevo::trim::Fail {kind message} {
    throw [list KREVO TRIM $kind] $message
}

# Convert a value to a finite double, or return an empty string
proc krevo::trim::Finite {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]} {
        return ""
    }
    if {!($number > -Inf && $number < Inf)} {
        return ""
    }
    return $number
}

proc krevo::trim::Options {arguments} {
    set options [dict create -target 10.0 -low 2.0 -high 20.0]
    if {[llength $arguments] % 2} {
        Fail OPTION "option \"[lindex $arguments end]\" has no value"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            Fail OPTION "unknown option \"$name\", must be -target, -low or -high"
        }
        set number [Finite $value]
        if {$number eq ""} {
            Fail OPTION "option $name must be a finite number of uA, not \"$value\""
        }
        dict set options $name $number
    }

    set target [dict get $options -target]
    set low [dict get $options -low]
    set high [dict get $options -high]
    if {!($low < $high)} {
        Fail OPTION "reading limits $low to $high uA are empty"
    }
    if {$target < $low || $target > $high} {
        Fail OPTION "target $target uA lies outside the reading limits $low to $high uA"
    }
    return [list $target $low $high]
}

# Check one reading and return it as a double
proc krevo::trim::Check {code raw low high} {
    if {[string trim $raw] eq ""} {
        Fail READING "trim code $code returned no itest reading"
    }
    if {![string is double -strict $raw]} {
        Fail READING "trim code $code returned itest reading \"$raw\", which is not a number"
    }
    set value [Finite $raw]
    if {$value eq ""} {
        Fail READING "trim code $code returned itest reading \"$raw\", which is not finite"
    }
    if {$value < $low || $value > $high} {
        Fail READING "trim code $code returned itest reading [string trim $raw] uA, outside the limits $low to $high uA"
    }
    return $value
}

# Measure a code once and serve repeats from the cache
proc krevo::trim::Read {measure code readingsName low high} {
    upvar 1 $readingsName readings
    if {![dict exists $readings $code]} {
        dict set readings $code [Check $code [{*}$measure $code] $low $high]
    }
    return [dict get $readings $code]
}

proc krevo::trim::search {measure args} {
    variable bits
    lassign [Options $args] target low high
    set top [expr {(1 << $bits) - 1}]
    set readings [dict create]

    # Set bits from the most significant down
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[Read $measure $trial readings $low $high] <= $target} {
            set code $trial
        }
    }

    # Read the pair around the target
    set lower [expr {min($code, $top - 1)}]
    set upper [expr {$lower + 1}]
    set lowerReading [Read $measure $lower readings $low $high]
    set upperReading [Read $measure $upper readings $low $high]
    set step [expr {$upperReading - $lowerReading}]
    if {$step <= 0} {
        Fail MONOTONIC "trim codes $lower and $upper read $lowerReading and $upperReading uA,\
                itest must rise with the code"
    }

    # Keep the nearer code, the lower one on a tie
    if {abs($upperReading - $target) < abs($lowerReading - $target)} {
        set code $upper
        set reading $upperReading
    } else {
        set code $lower
        set reading $lowerReading
    }

    # Reject a part whose current lies outside the trim range
    set offset [expr {$reading - $target}]
    if {abs($offset) > $step} {
        Fail RANGE [format "trim code %d reads %s uA, %.4g uA from the %s uA target,\
                which is more than one step (%.4g uA)" $code $reading $offset $target $step]
    }

    return [dict create code $code reading $reading step $step readings $readings]
}

# Run as a script with one reading per code
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 32} {
        puts stderr "usage: tclsh trim.tcl CODE0 ... CODE31 (itest in uA)"
        exit 2
    }
    if {[catch {krevo::trim::search [list lindex $::argv]} result]} {
        puts stderr $result
        exit 1
    }
    puts "code [dict get $result code] reading [dict get $result reading] uA"
}
