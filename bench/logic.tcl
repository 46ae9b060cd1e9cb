#!/usr/bin/env tclsh
# Krevo controller logic bench

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build logic]
}
file mkdir $folder
set problems {}

# Run a command, echo its output as it comes and return its lines
# The stream stays open until the command ends, and closing it raises the
# exit status, so a nonzero exit lands in problems.
proc run {label command} {
    global problems
    puts "logic: $label"
    flush stdout
    if {[catch {open |[concat $command [list 2>@1]] r} pipe]} {
        lappend problems "$label did not start: $pipe"
        return {}
    }
    set lines {}
    set held {}
    while {[gets $pipe line] >= 0} {
        lappend lines $line
        if {[regexp {^\s*(failures|reset_unknowns)\s*=} $line]} {
            lappend held $line
        } else {
            puts $line
            flush stdout
        }
    }
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            lappend problems "$label exited with [lindex $code 2]"
        } else {
            lappend problems "$label failed: $message"
        }
    }
    foreach line $lines {
        if {[regexp {^\s*(FATAL|ERROR|Error)\b} $line]} {
            lappend problems "$label printed: $line"
        }
    }
    return $lines
}

# Read one figure, which must be printed exactly once as a whole number
proc figure {label lines name} {
    global problems
    set found [lsearch -all -inline -regexp $lines "^\\s*$name\\s*="]
    if {[llength $found] != 1} {
        lappend problems "$label printed $name [llength $found] times, not once"
        return {}
    }
    if {![regexp "^\\s*$name\\s*=\\s*(\\d+)\\s*\$" [lindex $found 0] -> value]} {
        lappend problems "$label printed an unreadable $name: [lindex $found 0]"
        return {}
    }
    return [scan $value %d]
}

cd $root

# Give the controller, which carries no time unit, the benches' own
set timescale [file join $folder timescale.cmd]
set channel [open $timescale w]
puts $channel "+timescale+1ns/1ps"
close $channel

# Compile a bench with the controller, its top module named as the file
proc compile {top sources} {
    global folder timescale
    set vvp [file join $folder $top.vvp]
    file delete $vvp
    run "compiling $top" [list iverilog -g2012 -Wall -Wno-timescale -c $timescale -s $top -o $vvp \
        rtl/krevo_ctrl.sv {*}$sources bench/$top.sv]
    return $vvp
}

# Build and run the self-checking bench around the model
# It runs once with the model fitted at each corner, so that the settling
# check meets the slowest wake time as well as the typical one.
set bench [compile krevo_ctrl_tb model/krevo_bias.sv]
set failures {}
if {[file exists $bench]} {
    foreach corner {tt slow fast} {
        set parameters [file join $root model krevo_bias_$corner.par]
        set lines [run "running krevo_ctrl_tb with the $corner model" \
            [list vvp -n $bench +krevo_params=$parameters]]
        set count [figure "krevo_ctrl_tb ($corner)" $lines failures]
        if {$count ne {}} {
            puts "logic: $count failures with the $corner model"
            lappend failures $count
        }
    }
}
if {[llength $failures] == 3} {
    set failures [tcl::mathop::+ {*}$failures]
} else {
    lappend problems "the bench gave [llength $failures] of its three failure counts"
}

# Build and run the reset test on the controller alone
set test [compile krevo_ctrl_reset_tb {}]
set unknowns {}
if {[file exists $test]} {
    set lines [run "running krevo_ctrl_reset_tb" [list vvp -n $test]]
    set unknowns [figure krevo_ctrl_reset_tb $lines reset_unknowns]
}

# Stop on anything that kept a bench from running to its end
if {[llength $problems] > 0} {
    foreach problem $problems {
        puts stderr "logic: $problem"
    }
    exit 1
}

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
