#!/usr/bin/env tclsh
# Krevo model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim trim.tcl]
source [file join $root bench krevo_run.tcl]
source [file join $root model model.tcl]

set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set outputs $krevo::run::outputs

# Points the fit never reads: both supply and temperature off their fit
# values, and for the code check, codes with several bits set
set check_points {{1.14 0} {1.14 60} {1.26 0} {1.26 60}}
set code_points {{7 1.14 60} {13 1.26 0} {22 1.14 0} {31 1.26 60}}

# Start a transient of the whole macro in the background
# The top is simulated as one cell, with its wiring, since the split leaves
# would miss the wiring capacitance that the wake time depends on. The
# sparse solver is used, as in the wakeup bench. Both transients run beside
# the operating-point session, which leaves them alone until their figures
# are read.
proc transient_start {name sources measure} {
    global root work running
    set top [krevo::run::top_include]
    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel "Krevo model $name
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
$top
.include $root/bench/krevo_tb.spice
.option method=gear sparse
Vsup vsup 0 {vdd}
Vddd vddd 0 {vddd}
$sources
Vten ten_in 0 0
Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in krevo_tb
.control
save i(v.xtb.xfix.visink0) i(v.xtb.xfix.visink1) i(v.xtb.xfix.visink2) i(v.xtb.xfix.visink3)
+ i(v.xtb.xfix.visource0) i(v.xtb.xfix.visource1) i(v.xtb.xfix.viptat)
$measure
.endc
.end"
    close $channel
    puts "model: $name transient started"
    set channel [open |[list ngspice -b $deck > [file join $work $name.log] 2>@1] w]
    dict set running $name $channel
}

# Wait for a transient to end and return the figures it prints
proc transient_finish {name names} {
    global work running
    set channel [dict get $running $name]
    dict unset running $name
    if {[catch {close $channel} message]} {
        error "the $name transient failed: $message"
    }
    puts "model: $name transient done"
    set channel [open [file join $work $name.log]]
    set text [read $channel]
    close $channel
    set failure [krevo::run::failure $text]
    if {$failure ne {}} {
        error "the $name transient failed: $failure"
    }
    return [krevo::run::figures $text $names]
}

# Write the measure of the last time that an output lies outside 1% of its
# value at the window's end, from the release at start to the end at stop
proc settle_measure {name start stop {pins {visink0 visink1 visink2 visink3 visource0 visource1}}} {
    return "let late = 0
foreach pin $pins
  let current = i(v.xtb.xfix.\$pin)
  meas tran final find i(v.xtb.xfix.\$pin) at=$stop
  let last = vecmax((abs(current/final - 1) gt 0.01)*(time ge $start)*(time le $stop)*time)
  if last > late
    let late = last
  end
end
let $name = (late - $start)*1e9
print $name"
}

# Start the cold wake-up at code 16 with pd_n from a source
proc wake_start {} {
    set sources "Vpdn pdn_in 0 pwl(0 0 0.5u 0 0.5002u {vddd})
Vsb sb_in 0 0
Vt4 t4 0 {vddd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0"
    set measure "tran 1n 5u 0 10n
linearize
[settle_measure wake_ns 0.5001e-6 4.99e-6]
[settle_measure ptat_wake_ns 0.5001e-6 4.99e-6 viptat]"
    transient_start wake $sources $measure
}

# Return the settle times of the cold wake-up, the outputs' and iptat's
proc wake_times {} {
    set figures [transient_finish wake {wake_ns ptat_wake_ns}]
    puts [format "model: cold wake-up at code 16, outputs settle in %.1f ns, iptat in %.1f ns" \
        [dict get $figures wake_ns] [dict get $figures ptat_wake_ns]]
    return $figures
}

# Start wake-ups from standby at codes 16, 0 and 31. standby rises at
# 0.5 us, and each code is set in standby at least 2 us before its wake-up,
# so the core has settled on it.
proc standby_start {} {
    set sources "Vpdn pdn_in 0 pwl(0 0 3u 0 3.0002u {vddd} 5u {vddd} 5.0002u 0
+ 7.2u 0 7.2002u {vddd} 9.2u {vddd} 9.2002u 0 11.4u 0 11.4002u {vddd})
Vsb sb_in 0 pwl(0 0 0.5u 0 0.5002u {vddd})
Vt4 t4 0 pwl(0 {vddd} 5.1u {vddd} 5.1002u 0)
Vt3 t3 0 pwl(0 0 9.3u 0 9.3002u {vddd})
Vt2 t2 0 pwl(0 0 9.3u 0 9.3002u {vddd})
Vt1 t1 0 pwl(0 0 9.3u 0 9.3002u {vddd})
Vt0 t0 0 pwl(0 0 9.3u 0 9.3002u {vddd})"
    set measure "tran 1n 13.4u 0 10n
linearize
[settle_measure standby16_ns 3.0001e-6 4.99e-6]
[settle_measure ptat_standby16_ns 3.0001e-6 4.99e-6 viptat]
[settle_measure standby0_ns 7.2001e-6 9.19e-6]
[settle_measure standby31_ns 11.4001e-6 13.39e-6]"
    transient_start standby $sources $measure
}

# Return the settle times of the wake-ups from standby
proc standby_times {} {
    set figures [transient_finish standby {standby16_ns standby0_ns standby31_ns ptat_standby16_ns}]
    puts [format "model: standby wake-up at code 16, outputs settle in %.1f ns, iptat in %.1f ns" \
        [dict get $figures standby16_ns] [dict get $figures ptat_standby16_ns]]
    return [dict create 16 [dict get $figures standby16_ns] 0 [dict get $figures standby0_ns] \
        31 [dict get $figures standby31_ns] iptat [dict get $figures ptat_standby16_ns]]
}

# Compare the model with the transistors at a list of points
# Each point is the model's code, the transistors' code, vdd and temperature.
proc compare {file label points names} {
    global work
    set worst -1.0
    set readings [krevo::model::run $file [lmap point $points {lreplace $point 1 1}] $work $label]
    foreach reading $readings point $points {
        lassign $point model_code code supply temperature
        set result [krevo::run::simulate $code 0 $supply 1.2 $temperature]
        set transistors [dict create]
        foreach name $names {
            dict set transistors $name [dict get $result ${name}_ua]
        }
        lassign [krevo::model::worst_difference $reading $transistors $names] difference name
        puts [format "model: %s, code %2d (model %2d) %.2f V %3.0f C, worst %s %.4f uA against %.4f uA, %.3f %%, iptat %.4f uA against %.4f uA" \
            $label $code $model_code $supply $temperature $name [dict get $reading $name] \
            [dict get $transistors $name] $difference [dict get $reading iptat] [dict get $result iptat_ua]]
        if {$difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}

set running [dict create]
try {
    # Start both transients, then read the fit points on transistors
    # The leaves are wired by the testbench, with an ammeter in the array pin
    # for the core current. The extraction holds capacitance only, so the
    # operating points equal those of the drawn top.
    wake_start
    standby_start
    set krevo::run::testbench krevo_tb_split
    set table {}
    foreach point [krevo::model::fit_points] {
        lassign $point code supply temperature
        set result [krevo::run::simulate $code 1 $supply 1.2 $temperature]
        set entry [dict create core_ua [dict get $result core_ua] itest [dict get $result itest_ua] \
            iptat [dict get $result iptat_ua]]
        foreach name $outputs {
            dict set entry $name [dict get $result ${name}_ua]
        }
        dict set table [krevo::model::key $code $supply $temperature] $entry
        puts [format "model: fit point code %2d %.2f V %4.0f C core %.4f uA itest %.4f uA iptat %.4f uA" \
            $code $supply $temperature [dict get $entry core_ua] [dict get $entry itest] [dict get $entry iptat]]
    }

    # Fit and write the parameters, with the wake times at code 16
    set standby [standby_times]
    set wake [wake_times]
    set parameters [krevo::model::fit $table [dict get $wake wake_ns] [dict get $standby 16] \
        [dict get $wake ptat_wake_ns] [dict get $standby iptat]]
    set file [file join $work krevo_bias.par]
    krevo::model::write_parameters $file $parameters \
        "Krevo model parameters at the $corner corner, fitted by bench/model.tcl\non the transistors of the macro, \"make model-params\" copies them into model/"
    dict for {name value} $parameters {
        puts [format "model: %-16s %.6g" $name $value]
    }

    # Trim the transistors through itest
    set trim [krevo::run::trim transistors]
    set transistor_code [dict get $trim code]

    # Trim the model through its own itest, with the same search
    set codes {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes [list $code 1.2 27]
    }
    set model_itest {}
    foreach reading [krevo::model::run $file $codes $work trim] point $codes {
        dict set model_itest [lindex $point 0] [dict get $reading itest]
    }
    set search [krevo::trim::search {apply {{code} {
        upvar #0 model_itest table
        set reading [dict get $table $code]
        puts [format "model: code %2d itest %.4f uA" $code $reading]
        return $reading
    }}}]
    set model_code [dict get $search code]
    puts "model: transistors trim to code $transistor_code, the model to code $model_code"

    # Compare the trimmed outputs where the fit has no point, then the
    # untrimmed outputs and iptat at codes that it has no point at
    set worst [compare $file trimmed \
        [lmap point $check_points {list $model_code $transistor_code {*}$point}] $outputs]
    set code_worst [compare $file codes \
        [lmap point $code_points {list [lindex $point 0] {*}$point}] [list {*}$outputs iptat]]
    krevo::run::stop

    # Compare the model's standby wake-ups with the transistors' at the
    # codes that the fit did not use
    set model_wakes [krevo::model::wakes $file {{0 1} {31 1}} $work]
    set standby_worst 0.0
    foreach code {0 31} {
        set model_time [dict get $model_wakes "$code 1" outputs]
        set transistor_time [dict get $standby $code]
        if {!($transistor_time > 0.0)} {
            error "the transistors' standby wake-up at code $code is $transistor_time ns"
        }
        set difference [expr {abs($model_time - $transistor_time) / $transistor_time * 100.0}]
        puts [format "model: standby wake-up at code %2d, model %.1f ns against transistors %.1f ns, %.2f %%" \
            $code $model_time $transistor_time $difference]
        set standby_worst [expr {max($standby_worst, $difference)}]
    }

    puts "transistor_code = $transistor_code"
    puts "model_code = $model_code"
    puts [format "wake_ns = %.2f" [dict get $parameters wake_ns]]
    puts [format "standby_wake_ns = %.2f" [dict get $parameters standby_wake_ns]]
    puts [format "ptat_wake_ns = %.2f" [dict get $parameters ptat_wake_ns]]
    puts [format "ptat_standby_wake_ns = %.2f" [dict get $parameters ptat_standby_wake_ns]]
    puts [format "standby_agree_pct = %.4f" $standby_worst]
    puts [format "trim_dnl_lsb = %.4f" [krevo::model::trim_dnl $parameters]]
    puts [format "agree_pct = %.4f" $worst]
    puts [format "code_agree_pct = %.4f" $code_worst]
} on error {message} {
    krevo::run::stop
    dict for {name channel} $running {
        catch {exec kill {*}[pid $channel]}
        catch {close $channel}
    }
    puts stderr "model: $message"
    exit 1
}
