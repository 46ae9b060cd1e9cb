# Krevo command-bench runner

namespace eval krevo::run {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable outputs {isink0 isink1 isink2 isink3 isource0 isource1}
    variable session {}
    variable sentinel krevo_run_done
    variable testbench krevo_tb
}

# Read "name = number" lines from an ngspice log
# Every name asked for must appear with a finite number, or the run is void.
proc krevo::run::figures {text names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "ngspice printed no $name"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "ngspice printed $name = $value, which is not a finite number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# Take the worst error of a set of currents against a target, in percent
proc krevo::run::worst_error {currents target} {
    if {[dict size $currents] == 0} {
        error "no currents to judge"
    }
    set worst -1.0
    dict for {name value} $currents {
        if {![string is double -strict $value]} {
            error "$name = $value is not a number"
        }
        set error [expr {abs($value - $target)/$target*100.0}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Check the temperature that ngspice reports for an analysis
proc krevo::run::check_temperature {text temperature} {
    set seen [regexp -all -inline {Doing analysis at TEMP = ([-0-9.e+]+)} $text]
    if {[llength $seen] == 0} {
        error "ngspice reported no analysis temperature"
    }
    foreach {line value} $seen {
        if {abs($value - $temperature) > 1e-6} {
            error "ngspice ran at $value C, not $temperature C"
        }
    }
}

# Return the include line of the project's own top level
# A drawn top comes in the signoff netlist, so the project's own top level
# is read only where that netlist has none.
proc krevo::run::top_include {} {
    variable root
    set channel [open $::env(SIGNOFF_NETLIST)]
    set cells [read $channel]
    close $channel
    if {[regexp -nocase -line {^\s*\.subckt\s+krevo_bias\s} $cells]} {
        return {}
    }
    return ".include $root/netlist/krevo_bias.spice"
}

# Write the deck of a session
# Code, supplies and test enable are parameters, so that one ngspice process
# can run every reading of a sample and keep its mismatch draw. Each reading
# is an operating point of the enabled macro, where the start-up injector
# leaves the running state as the only solution.
proc krevo::run::deck {file} {
    variable root
    variable testbench

    set top [top_include]
    set channel [open $file w]
    puts $channel "Krevo command-bench session
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
$top
.include $root/bench/krevo_tb.spice
.include $root/build/bench/krevo_split.spice
.option method=gear reltol=1e-4

.param code=16 supply=1.2 digital=1.2 testen=0
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
Vsup vsup 0 {supply}
Vddd vddd 0 {digital}
Vpdn pdn_in 0 {digital}
Vt4 t4 0 {bit4*digital}
Vt3 t3 0 {bit3*digital}
Vt2 t2 0 {bit2*digital}
Vt1 t1 0 {bit1*digital}
Vt0 t0 0 {bit0*digital}
Vten ten_in 0 {testen*digital}
Vsb sb_in 0 0
Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in $testbench
.end"
    close $channel
}

# Start the session of this sample
proc krevo::run::start {} {
    variable session
    if {$session ne {}} {
        error "a session is already running"
    }
    set file [file join $::env(SIGNOFF_DIR) session.sp]
    deck $file
    set session [open |[list ngspice -p $file 2>@1] r+]
    fconfigure $session -buffering line
    command "echo session started"
}

# Send one command and return what ngspice printed for it
# A sentinel echoed after the command marks the end of its output.
proc krevo::run::command {text} {
    variable session
    variable sentinel
    puts $session $text
    puts $session "echo $sentinel"
    set output {}
    while {1} {
        if {[gets $session line] < 0} {
            catch {close $session}
            set session {}
            error "ngspice stopped during \"$text\": [string range $output end-2000 end]"
        }
        if {$line eq $sentinel} {
            break
        }
        append output $line \n
    }
    set failure [failure $output]
    if {$failure ne {}} {
        error "ngspice failed during \"$text\": $failure"
    }
    return $output
}

# Find the first line of ngspice output that voids a run
proc krevo::run::failure {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted} $line]} {
            return [string trim $line]
        }
    }
    return {}
}

# End the session
proc krevo::run::stop {} {
    variable session
    if {$session eq {}} {
        return
    }
    puts $session quit
    catch {close $session}
    set session {}
}

# Run one reading and return its currents in uA
proc krevo::run::simulate {code testEnable {supply 1.2} {digital 1.2} {temperature 27}} {
    variable session
    variable outputs
    variable testbench
    if {$session eq {}} {
        start
    }
    foreach {name value} [list code $code testen $testEnable supply $supply digital $digital] {
        command "alterparam $name=$value"
    }
    command reset
    command "option temp=$temperature"
    set text [command op]
    check_temperature $text $temperature

    set names {itest_ua iptat_ua}
    command "let itest_ua = -i(v.xtb.xfix.vitest)*1e6"
    command "let iptat_ua = -i(v.xtb.xfix.viptat)*1e6"
    foreach name $outputs {
        if {[string match isink* $name]} {
            command "let ${name}_ua = -i(v.xtb.xfix.v$name)*1e6"
        } else {
            command "let ${name}_ua = i(v.xtb.xfix.v$name)*1e6"
        }
        lappend names ${name}_ua
    }

    # Read the core current in the array pin where the leaves are split
    if {$testbench eq "krevo_tb_split"} {
        command "let core_ua = -i(v.xtb.xdut.vcore)*1e6"
        lappend names core_ua
    }
    return [figures [command "print [join $names]"] $names]
}

# Trim itest at 27 C and 1.2 V with the production search
proc krevo::run::trim {label} {
    variable traceLabel $label
    return [::krevo::trim::search ::krevo::run::read_itest]
}

# Read itest at one code
proc krevo::run::read_itest {code} {
    variable traceLabel
    set result [simulate $code 1 1.2 1.2 27]
    set reading [dict get $result itest_ua]
    puts [format "%s: code %2d itest %.4f uA" $traceLabel $code $reading]
    return $reading
}
