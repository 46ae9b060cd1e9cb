# Krevo model fit and runner

namespace eval krevo::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable outputs {isink0 isink1 isink2 isink3 isource0 isource1 itest}
    variable ptat iptat
    variable bits 5
    variable vdd_ref 1.2
    variable temp_ref 27.0
    variable supply_points {1.08 1.32}
    variable temp_points {-40.0 85.0}
}

# Return the operating points that the fit needs, as code, vdd and temperature
proc krevo::model::fit_points {} {
    variable bits
    variable vdd_ref
    variable temp_ref
    variable supply_points
    variable temp_points
    set points [list [list 0 $vdd_ref $temp_ref]]
    for {set b 0} {$b < $bits} {incr b} {
        lappend points [list [expr {1 << $b}] $vdd_ref $temp_ref]
    }
    foreach supply $supply_points {
        lappend points [list 16 $supply $temp_ref]
    }
    foreach temperature $temp_points {
        lappend points [list 16 $vdd_ref $temperature]
    }
    return $points
}

# Key of a point in a table of readings
proc krevo::model::key {code supply temperature} {
    return [format "%d/%.4f/%.2f" $code $supply $temperature]
}

# Take one reading from the table, checked as a positive finite number
proc krevo::model::reading {table code supply temperature name} {
    set key [key $code $supply $temperature]
    if {![dict exists $table $key]} {
        error "the fit has no reading at code $code, $supply V, $temperature C"
    }
    if {![dict exists $table $key $name]} {
        error "the reading at code $code, $supply V, $temperature C has no $name"
    }
    set value [dict get $table $key $name]
    if {![string is double -strict $value] || !($value > 0.0 && $value < 1e6)} {
        error "$name = \"$value\" at code $code, $supply V, $temperature C is not a positive finite current"
    }
    return [expr {double($value)}]
}

# Fit the parameters to a table of readings in uA
# The table maps [key code vdd temp] to a dict of core_ua and one entry for
# each output and for iptat. The trim shares come from the single-bit codes,
# the mirror ratios from code 16, and the supply and temperature terms are
# the quadratics through each output's three points at code 16. iptat is
# fitted on the same points as an absolute current, since its own loop sets
# it. The wake times are in ns at code 16, the outputs' then iptat's.
proc krevo::model::fit {table wake_ns standby_wake_ns ptat_wake_ns ptat_standby_wake_ns} {
    variable outputs
    variable ptat
    variable bits
    variable vdd_ref
    variable temp_ref

    foreach {label time} [list "wake time" $wake_ns "standby wake time" $standby_wake_ns \
            "iptat wake time" $ptat_wake_ns "iptat standby wake time" $ptat_standby_wake_ns] {
        if {![string is double -strict $time] || !($time > 0.0)} {
            error "$label \"$time\" ns is not a positive number"
        }
    }
    set core0 [reading $table 0 $vdd_ref $temp_ref core_ua]
    set parameters [dict create core_ua $core0 wake_ns $wake_ns standby_wake_ns $standby_wake_ns]

    # Trim shares of the array at code 0
    for {set b 0} {$b < $bits} {incr b} {
        set share [expr {1.0 - $core0 / [reading $table [expr {1 << $b}] $vdd_ref $temp_ref core_ua]}]
        dict set parameters trim_g$b $share
    }
    set core16 [reading $table 16 $vdd_ref $temp_ref core_ua]

    foreach name $outputs {
        set centre [reading $table 16 $vdd_ref $temp_ref $name]
        dict set parameters ratio_$name [expr {$centre / $core16}]
        set parameters [dict merge $parameters [terms $table $name $centre]]
    }

    set centre [reading $table 16 $vdd_ref $temp_ref $ptat]
    dict set parameters ptat_ua $centre
    dict set parameters ptat_wake_ns $ptat_wake_ns
    dict set parameters ptat_standby_wake_ns $ptat_standby_wake_ns
    return [dict merge $parameters [terms $table $ptat $centre]]
}

# Fit the supply and temperature quadratics of one output through three
# points each, relative to its value at 1.2 V and 27 C
proc krevo::model::terms {table name centre} {
    variable vdd_ref
    variable temp_ref
    variable supply_points
    variable temp_points
    set parameters {}
    foreach {term points} [list supply $supply_points temp $temp_points] {
        set pairs {}
        foreach point $points {
            if {$term eq "supply"} {
                set value [reading $table 16 $point $temp_ref $name]
                lappend pairs [expr {$point - $vdd_ref}]
            } else {
                set value [reading $table 16 $vdd_ref $point $name]
                lappend pairs [expr {$point - $temp_ref}]
            }
            lappend pairs [expr {$value / $centre - 1.0}]
        }
        lassign [quadratic {*}$pairs] first second
        dict set parameters ${term}1_$name $first
        dict set parameters ${term}2_$name $second
    }
    return $parameters
}

# Solve a x1 + b x1^2 = y1 and a x2 + b x2^2 = y2 for a and b
proc krevo::model::quadratic {x1 y1 x2 y2} {
    set determinant [expr {$x1 * $x2 * $x2 - $x2 * $x1 * $x1}]
    if {abs($determinant) < 1e-12} {
        error "the fit points $x1 and $x2 do not span a quadratic"
    }
    set a [expr {($y1 * $x2 * $x2 - $y2 * $x1 * $x1) / $determinant}]
    set b [expr {($x1 * $y2 - $x2 * $y1) / $determinant}]
    return [list $a $b]
}

# Largest departure of a code step from the mean step, in steps
# The shares add as the code's bits do, so a segment drawn short or long
# shows as one uneven step where its bit turns on.
proc krevo::model::trim_dnl {parameters} {
    variable bits
    set codes [expr {1 << $bits}]
    set removed {}
    for {set code 0} {$code < $codes} {incr code} {
        set sum 0.0
        for {set b 0} {$b < $bits} {incr b} {
            if {($code >> $b) & 1} {
                set sum [expr {$sum + [dict get $parameters trim_g$b]}]
            }
        }
        lappend removed $sum
    }
    set mean [expr {[lindex $removed end] / ($codes - 1)}]
    if {!($mean > 0.0)} {
        error "the trim shares do not raise the current with the code"
    }
    set worst 0.0
    for {set code 1} {$code < $codes} {incr code} {
        set step [expr {[lindex $removed $code] - [lindex $removed [expr {$code - 1}]]}]
        set departure [expr {abs($step / $mean - 1.0)}]
        if {$departure > $worst} {
            set worst $departure
        }
    }
    return $worst
}

# Worst difference of the model's outputs from the transistors', in percent
# of the transistors' value, with the output where it lies
proc krevo::model::worst_difference {model transistors names} {
    set worst -1.0
    set where {}
    foreach name $names {
        if {![dict exists $model $name] || ![dict exists $transistors $name]} {
            error "no $name to compare"
        }
        set reference [dict get $transistors $name]
        set value [dict get $model $name]
        if {![string is double -strict $reference] || !($reference > 0.0)
                || ![string is double -strict $value]} {
            error "$name: model \"$value\" against transistors \"$reference\" uA is not a comparison"
        }
        set difference [expr {abs($value - $reference) / $reference * 100.0}]
        if {$difference > $worst} {
            set worst $difference
            set where $name
        }
    }
    if {$where eq {}} {
        error "no outputs to compare"
    }
    return [list $worst $where]
}

# Write the parameter file that the model reads
proc krevo::model::write_parameters {file parameters header} {
    variable outputs
    variable ptat
    variable bits
    set names {core_ua wake_ns standby_wake_ns}
    for {set b 0} {$b < $bits} {incr b} {
        lappend names trim_g$b
    }
    foreach name $outputs {
        foreach term {ratio supply1 supply2 temp1 temp2} {
            lappend names ${term}_$name
        }
    }
    lappend names ptat_ua ptat_wake_ns ptat_standby_wake_ns supply1_$ptat supply2_$ptat temp1_$ptat temp2_$ptat
    set channel [open $file w]
    foreach line [split $header \n] {
        puts $channel "# $line"
    }
    foreach name $names {
        puts $channel [format "%-16s %.9g" $name [dict get $parameters $name]]
    }
    close $channel
}

# Write a list of lines to a file, give it to the model in Icarus under the
# plusarg option, and return what the model printed. A parameter file that
# the model can't read stops it with $fatal, which ends the run with an
# error here.
proc krevo::model::session {parameters option lines work label} {
    variable root
    set vvp [file join $work model.vvp]
    if {![file exists $vvp]} {
        exec iverilog -g2012 -o $vvp [file join $root model krevo_bias.sv] [file join $root bench model_tb.sv]
    }
    set file [file join $work $label.points]
    set channel [open $file w]
    foreach line $lines {
        puts $channel [join $line]
    }
    close $channel
    if {[catch {exec vvp -n $vvp +krevo_params=$parameters +$option=$file 2>@1} text]} {
        error "the model stopped on [file tail $file]: $text"
    }
    return $text
}

# Run the model at a list of points and return its readings in uA
# Each point is a code, vdd and temperature.
proc krevo::model::run {parameters points work label} {
    variable outputs
    variable ptat
    set text [krevo::model::session $parameters points $points $work $label]
    set readings {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "point"} {
            continue
        }
        set code [lindex $line 1]
        set values {}
        foreach name [list {*}$outputs $ptat] value [lrange $line 4 end] {
            if {![string is double -strict $value]} {
                error "the model printed $name = \"$value\" at code $code"
            }
            dict set values $name $value
        }
        lappend readings $values
    }
    if {[llength $readings] != [llength $points]} {
        error "the model answered [llength $readings] of [llength $points] $label points"
    }
    return $readings
}

# Run the model's wake-ups and return the wake times in ns of each
# Each wake is a code and a standby flag, taken after a sleep long enough
# for the core to settle. The answer maps "code flag" to a dict of the
# outputs' time and iptat's.
proc krevo::model::wakes {parameters wakes work} {
    set text [krevo::model::session $parameters wakes $wakes $work wakes]
    set times {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "wake"} {
            continue
        }
        lassign $line - code flag outputs ptat
        foreach time [list $outputs $ptat] {
            if {![string is double -strict $time] || !($time > 0.0)} {
                error "the model printed a wake time \"$time\" at code $code"
            }
        }
        dict set times "$code $flag" [dict create outputs $outputs iptat $ptat]
    }
    if {[dict size $times] != [llength $wakes]} {
        error "the model answered [dict size $times] of [llength $wakes] wake-ups"
    }
    return $times
}

