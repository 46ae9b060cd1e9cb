#!/usr/bin/env tclsh
# Krevo accuracy bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim trim.tcl]
source [file join $root bench krevo_run.tcl]

# Trim at 27 C and 1.2 V on this corner's process
set trim [krevo::run::trim accuracy]
set code [dict get $trim code]
puts "accuracy: trimmed to code $code"

# Read the six outputs over supply and temperature
set worst -1.0
foreach temperature {-40 27 85} {
    foreach supply {1.08 1.2 1.32} {
        foreach digital {1.08 1.2 1.32} {
            set result [krevo::run::simulate $code 0 $supply $digital $temperature]
            set currents {}
            foreach name $krevo::run::outputs {
                dict set currents $name [dict get $result ${name}_ua]
            }
            set error [krevo::run::worst_error $currents 10.0]
            puts [format "accuracy: %4d C vdd %.2f V vddd %.2f V worst %.3f %%" $temperature $supply $digital $error]
            if {$error > $worst} {
                set worst $error
                set where "$temperature C, vdd $supply V, vddd $digital V"
            }
        }
    }
}
krevo::run::stop
puts "accuracy: worst at $where"

puts "trim_code = $code"
puts [format "error_pct = %.4f" $worst]
