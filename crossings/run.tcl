# Krevo crossing runs

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set out [file join build crossings]
file mkdir $out

# Each block's shortest bench: the outputs, start-up, the loop, the trim switch
set benches {bias startup loop switch}

# Temperature, supply and digital-supply crossings on the macro's corners,
# then the process crossings of their own configuration
set crossings {
    ss_85c_1v08    signoff/krevo.toml          slow {--at temp=85}
    ff_m40c_1v32   signoff/krevo.toml          fast {--at temp=-40}
    ff_85c_1v08    signoff/krevo.toml          fast {--at vdd=1.08}
    slow_vddd_vdd  signoff/krevo.toml          slow {--at vddd=1.08}
    fast_vddd_vdd  signoff/krevo.toml          fast {--at vddd=1.32}
    ss_bcs         crossings/krevo_crossings.toml ss_bcs {}
    ff_wcs         crossings/krevo_crossings.toml ff_wcs {}
    sf             crossings/krevo_crossings.toml sf {}
    fs             crossings/krevo_crossings.toml fs {}
}
if {[llength $argv] > 0} {
    set benches $argv
}

# Run every bench at every crossing and keep each row's verdict
set summary [open [file join $out summary.txt] w]
set failed 0
foreach {crossing config corner options} $crossings {
    foreach bench $benches {
        set log [file join $out $crossing.$bench.log]
        puts "crossings: $bench at $crossing"
        set command [list signoff sim $config $bench --corner $corner {*}$options]
        if {[catch {exec {*}$command > $log 2>@1}]} {
            puts "crossings: $bench at $crossing stopped, see $log"
        }
        set channel [open $log r]
        set text [string map {", row " "\nrow "} [read $channel]]
        close $channel
        set rows 0
        foreach line [split $text \n] {
            if {[regexp {^row (\S+), (.*)$} $line -> row verdict]} {
                puts $summary "$crossing\t$bench\t$row\t$verdict"
                incr rows
                if {![string match "met*" $verdict]} {
                    incr failed
                }
            }
        }
        if {$rows == 0} {
            puts $summary "$crossing\t$bench\t-\tno row was judged, see $log"
            incr failed
        }
        flush $summary
    }
}
close $summary
puts "crossings: [file join $out summary.txt], $failed rows not met or not judged"
