# Krevo crossing runs

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set out [file join build crossings]
file mkdir $out

# Each block's shortest bench: the outputs, start-up, the loop, the trim
# switch, the wake-up from deep power-down and from standby, the PTAT output
set benches {bias startup loop switch wakeup standby ptat}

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

# Take the benches from the command line, and the number of runs at once
# from -jobs (default: one for each core)
set jobs [exec nproc]
set chosen {}
for {set k 0} {$k < [llength $argv]} {incr k} {
    if {[lindex $argv $k] eq "-jobs"} {
        set jobs [lindex $argv [incr k]]
    } else {
        lappend chosen [lindex $argv $k]
    }
}
if {[llength $chosen] > 0} {
    set benches $chosen
}

# Queue every bench at every crossing, each in a run folder of its own
set queue {}
foreach {crossing config corner options} $crossings {
    foreach bench $benches {
        lappend queue [list $crossing $bench $config $corner $options]
    }
}

# Start a run in the background, its output copied into its log
proc start {item} {
    global out running logs
    lassign $item crossing bench config corner options
    set folder [file join $out runs $crossing.$bench]
    file delete -force $folder
    set command [list signoff sim $config $bench --corner $corner {*}$options --out $folder]
    puts "crossings: $bench at $crossing"
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list finish $pipe $item]
    dict set running $pipe $item
    dict set logs $pipe [open [file join $out $crossing.$bench.log] w]
}

# Copy a run's output, and once it ends close it and start the next one
proc finish {pipe item} {
    global running queue done out logs
    set log [dict get $logs $pipe]
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    lassign $item crossing bench
    if {[catch {close $pipe}]} {
        puts "crossings: $bench at $crossing exited non-zero (a missed row or an error), see [file join $out $crossing.$bench.log]"
    } else {
        puts "crossings: $bench at $crossing done"
    }
    close $log
    dict unset logs $pipe
    dict unset running $pipe
    if {[llength $queue] > 0} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    if {[dict size $running] == 0} {
        set done 1
    }
}

set running [dict create]
set logs [dict create]
set total [llength $queue]
while {[dict size $running] < $jobs && [llength $queue] > 0} {
    start [lindex $queue 0]
    set queue [lrange $queue 1 end]
}
if {$total > 0} {
    vwait done
}

# Keep each row's verdict, in the order of the crossings and benches
set summary [open [file join $out summary.txt] w]
set failed 0
foreach {crossing config corner options} $crossings {
    foreach bench $benches {
        set log [file join $out $crossing.$bench.log]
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
    }
}
close $summary
puts "crossings: [file join $out summary.txt], $failed rows not met or not judged"
