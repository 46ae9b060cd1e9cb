# Krevo command-bench runner

namespace eval krevo::run {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable count 0
    variable outputs {isink0 isink1 isink2 isink3 isource0 isource1}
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

# Write one transient deck of the macro at a trim code
# The macro is released from power-down at 0.2 us and read over 2.5 to 3 us.
# Each run loads the same mismatch draw from the header's seed, and prints the
# threshold offset of the replica mirror device so that the caller can check it.
proc krevo::run::deck {file code testEnable supply digital temperature} {
    variable root
    variable outputs
    set bits {}
    foreach weight {16 8 4 2 1} {
        lappend bits [expr {($code & $weight) ? 1 : 0}]
    }
    lassign $bits bit4 bit3 bit2 bit1 bit0
    set channel [open $file w]
    puts $channel "Krevo command-bench run at code $code
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $root/netlist/krevo_bias.spice
.include $root/bench/krevo_tb.spice
.temp $temperature
.option method=gear reltol=1e-4

Vsup vsup 0 $supply
Vddd vddd 0 $digital
Vpdn pdn_in 0 pwl(0 0 0.2u 0 0.2002u $digital)
Vt4 t4 0 [expr {$bit4*$digital}]
Vt3 t3 0 [expr {$bit3*$digital}]
Vt2 t2 0 [expr {$bit2*$digital}]
Vt1 t1 0 [expr {$bit1*$digital}]
Vt0 t0 0 [expr {$bit0*$digital}]
Vten ten_in 0 [expr {$testEnable*$digital}]
Xtb vsup vddd pdn_in t4 t3 t2 t1 t0 ten_in krevo_tb

.control
tran 2n 3u
meas tran itest avg i(v.xtb.vitest) from=2.5u to=3u"
    foreach name $outputs {
        puts $channel "meas tran $name avg i(v.xtb.v$name) from=2.5u to=3u"
    }
    puts $channel "let itest_ua = -itest*1e6
let isink0_ua = -isink0*1e6
let isink1_ua = -isink1*1e6
let isink2_ua = -isink2*1e6
let isink3_ua = -isink3*1e6
let isource0_ua = isource0*1e6
let isource1_ua = isource1*1e6
let draw_mv = @n.xtb.xdut.xbank.xmst.nsg13_lv_nmos\[delvto\]*1e3
print itest_ua isink0_ua isink1_ua isink2_ua isink3_ua isource0_ua isource1_ua draw_mv
.endc
.end"
    close $channel
}

# Run one deck and return its currents in uA and the draw reference
proc krevo::run::simulate {code testEnable {supply 1.2} {digital 1.2} {temperature 27}} {
    variable count
    variable outputs
    incr count
    set base [file join $::env(SIGNOFF_DIR) run$count]
    deck $base.sp $code $testEnable $supply $digital $temperature
    if {[catch {exec ngspice -b $base.sp > $base.log 2>@1} message]} {
        error "ngspice failed on $base.sp: $message"
    }
    set channel [open $base.log]
    set text [read $channel]
    close $channel
    set names [list itest_ua draw_mv]
    foreach name $outputs {
        lappend names ${name}_ua
    }
    return [figures $text $names]
}

# Check that a run carries the first run's mismatch draw
proc krevo::run::same_draw {reference result} {
    set draw [dict get $result draw_mv]
    if {$draw != $reference} {
        error "mismatch draw changed between runs: $reference mV, then $draw mV"
    }
}

# Trim itest at 27 C and 1.2 V with the production search
# Returns the search's dict with the run's draw reference added.
proc krevo::run::trim {label} {
    variable reference {}
    variable traceLabel $label
    set result [::krevo::trim::search ::krevo::run::read_itest]
    dict set result draw_mv $reference
    return $result
}

# Read itest at one code and check the draw
proc krevo::run::read_itest {code} {
    variable reference
    variable traceLabel
    set result [simulate $code 1 1.2 1.2 27]
    if {$reference eq ""} {
        set reference [dict get $result draw_mv]
    }
    same_draw $reference $result
    set reading [dict get $result itest_ua]
    puts [format "%s: code %2d itest %.4f uA" $traceLabel $code $reading]
    return $reading
}
