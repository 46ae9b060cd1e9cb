# gm/Id table sweep

source [file join [file dirname [file normalize [info script]]] lut.tcl]

namespace eval gmid::sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit ihp-sg13g2
    variable corner mos_tt
    variable temperature 26.85
    variable width 1
    variable steps {vgs {0 1.2 0.02} vds {0 1.2 0.025} vsb {0 1 0.2}}

    # Step the long set by a constant ratio, six steps an octave. Its id/W goes
    # nearly as 1/L, so an even step would leave the short end too coarse, and
    # at this ratio linear interpolation in L stays within 0.4% of a swept length.
    variable sets {
        specified {folder . lengths {even 0.13 0.987 10}}
        long {folder long lengths {ratio 1 16 25}}
    }
    variable timeout 300
    variable columns {vgs vds id gm gds cgg vth}
    variable probes {ids gm gds cgg vth}
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable running 0
    variable done 0
    variable failed {}
    variable queue {}
}

# Build an evenly spaced axis
proc gmid::sweep::Axis {first last count} {
    set axis {}
    for {set index 0} {$index < $count} {incr index} {
        lappend axis [format %g [expr {$first + $index * double($last - $first) / ($count - 1)}]]
    }
    return $axis
}

# Build a geometric axis, rounded to three digits
proc gmid::sweep::RatioAxis {first last count} {
    set axis {}
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {$first * pow(double($last) / $first, double($index) / ($count - 1))}]
        lappend axis [format %g [format %.3g $value]]
    }
    return $axis
}

# Define the sweep grid of one set
proc gmid::sweep::Grid {name} {
    variable steps
    variable sets
    set grid [dict create]
    dict for {axis step} $steps {
        lassign $step first last increment
        dict set grid $axis [Axis $first $last [expr {round(($last - $first) / $increment) + 1}]]
    }
    lassign [dict get $sets $name lengths] spacing first last count
    switch -- $spacing {
        even {dict set grid l [Axis $first $last $count]}
        ratio {dict set grid l [RatioAxis $first $last $count]}
        default {error "sweep: set $name has unknown length spacing $spacing"}
    }
    return $grid
}

# Write the deck of one run
proc gmid::sweep::Deck {device vsb l} {
    variable corner
    variable temperature
    variable width
    variable probes
    variable models
    variable steps
    set model [dict get $models $device]
    set vectors {}
    foreach probe $probes {
        lappend vectors @n.xm1.n$model\[$probe\]
    }

    # The pmos sources are turned around so that both devices sweep positive magnitudes.
    if {$device eq "nmos"} {
        set sources [list "Vgs g 0 0" "Vds d 0 0" "Vsb 0 b $vsb"]
        set sweep "dc Vgs [dict get $steps vgs] Vds [dict get $steps vds]"
    } else {
        set sources [list "Vsg 0 g 0" "Vsd 0 d 0" "Vbs b 0 $vsb"]
        set sweep "dc Vsg [dict get $steps vgs] Vsd [dict get $steps vds]"
    }
    return [join [list \
        "gm/Id sweep $model vsb $vsb l $l" \
        ".lib cornerMOSlv.lib $corner" \
        ".temp $temperature" \
        {*}$sources \
        "xm1 d g 0 b $model w=${width}u l=${l}u ng=1 m=1" \
        ".control" \
        "save v(g) v(d) $vectors" \
        $sweep \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=10" \
        "wrdata data.txt v(g) v(d) $vectors" \
        ".endc" \
        ".end"] \n]\n
}

# Prepare the folder of one run
proc gmid::sweep::Prepare {out device vsb l} {
    variable kit
    set name [file rootname [gmid::table_name $device $vsb $l]]
    set folder [file join $out runs $name]
    file mkdir $folder
    file delete -force [file join $folder data.txt] [file join $folder log.txt]

    set channel [open [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit] r]
    set init [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $init
    puts $channel "set num_threads=1"
    close $channel

    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [Deck $device $vsb $l]
    close $channel
    return $folder
}

# Start the next queued run
proc gmid::sweep::Launch {} {
    variable queue
    variable running
    variable timeout
    set run [lindex $queue 0]
    set queue [lrange $queue 1 end]

    # Change folder only around the open, because ngspice reads .spiceinit
    # from its working folder and the child keeps the folder it was started in.
    set here [pwd]
    cd [dict get $run folder]
    set status [catch {open |[list ngspice -b deck.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        Finish $run "could not start ngspice: $channel"
        return
    }

    fconfigure $channel -blocking 0
    dict set run channel $channel
    dict set run start [clock milliseconds]
    dict set run timer [after [expr {$timeout * 1000}] [list gmid::sweep::Expire $channel]]
    incr running
    fileevent $channel readable [list gmid::sweep::Read $run]
}

# Collect output of a run
proc gmid::sweep::Read {run} {
    variable logs
    set channel [dict get $run channel]
    append logs($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    after cancel [dict get $run timer]
    fconfigure $channel -blocking 1
    set problem {}
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set problem "ngspice exited with status [lindex $code 2]"
        } elseif {[lindex $code 0] eq "CHILDKILLED"} {
            set problem "ngspice was stopped by [lindex $code 2]"
        } else {
            set problem "ngspice failed: [lindex [split [string trim $message] \n] end]"
        }
    }
    set log $logs($channel)
    unset logs($channel)
    set channel [open [file join [dict get $run folder] log.txt] w]
    puts -nonewline $channel $log
    close $channel

    variable running
    incr running -1
    if {$problem eq {}} {
        set problem [Convert $run $log]
    }
    Finish $run $problem
}

# Stop a run that hangs
proc gmid::sweep::Expire {channel} {
    variable timeout
    variable logs
    foreach process [pid $channel] {
        catch {exec kill $process}
    }
    append logs($channel) "\nsweep: run stopped after $timeout s\n"
}

# Turn raw ngspice data into a table
proc gmid::sweep::Convert {run log} {
    variable corner
    variable temperature
    variable width
    variable columns
    variable models
    set folder [dict get $run folder]
    set device [dict get $run device]
    set grid [dict get $run grid]

    foreach line [split $log \n] {
        if {[regexp -nocase {\merror\M|aborted|timestep too small|run stopped} $line]} {
            return "ngspice reported \"[string trim $line]\""
        }
    }
    set file [file join $folder data.txt]
    if {![file isfile $file]} {
        return "ngspice wrote no data"
    }
    set channel [open $file r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel

    set vgsAxis [dict get $grid vgs]
    set vdsAxis [dict get $grid vds]
    set expected [expr {[llength $vgsAxis] * [llength $vdsAxis]}]
    if {[llength $lines] != $expected} {
        return "short table, [llength $lines] of $expected points"
    }

    # Rows run with vgs inner and vds outer, and every row is checked against
    # the grid so that a change in sweep order cannot pass unnoticed.
    set rows {}
    set index 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            return "data line [expr {$index + 2}] has [llength $fields] fields, expected 8"
        }
        foreach field $fields {
            if {![gmid::is_finite $field]} {
                return "data line [expr {$index + 2}] holds \"$field\""
            }
        }
        lassign $fields scale gate drain ids gm gds cgg vth
        set vgs [lindex $vgsAxis [expr {$index % [llength $vgsAxis]}]]
        set vds [lindex $vdsAxis [expr {$index / [llength $vgsAxis]}]]
        if {abs(abs($gate) - $vgs) > 1e-6 || abs(abs($drain) - $vds) > 1e-6} {
            return "data line [expr {$index + 2}] is at vgs $gate vds $drain, expected $vgs $vds"
        }
        lappend rows [join [list $vgs $vds $ids $gm $gds $cgg [expr {abs($vth)}]] " "]
        incr index
    }

    # check the sign at the strongest bias
    lassign [lrange [split [lindex $rows end] " "] 2 5] ids gm gds cgg
    if {$ids <= 0 || $gm <= 0 || $cgg <= 0} {
        return "id, gm or cgg is not positive at the top of the grid (id $ids gm $gm cgg $cgg)"
    }

    set name [gmid::table_name $device [dict get $run vsb] [dict get $run l]]
    set file [file join [dict get $run out] $name]
    set channel [open $file.tmp w]
    puts $channel "# gmid table device $device model [dict get $models $device] corner $corner\
        temp $temperature w $width vsb [dict get $run vsb] l [dict get $run l] columns $columns"
    puts $channel [join $rows \n]
    close $channel
    file rename -force $file.tmp $file
    file delete [file join $folder data.txt]
    return {}
}

# Record the end of a run
proc gmid::sweep::Finish {run problem} {
    variable done
    variable failed
    variable total
    variable queue
    variable running
    variable jobs
    incr done
    set seconds [format %.2f [expr {([clock milliseconds] - [dict get $run start]) / 1000.0}]]
    set label "[dict get $run set] [dict get $run device] vsb [dict get $run vsb] l [dict get $run l]"
    if {$problem eq {}} {
        puts [format "sweep: \[%3d/%d\] %-36s ok %s s" $done $total $label $seconds]
    } else {
        puts [format "sweep: \[%3d/%d\] %-36s FAILED %s" $done $total $label $problem]
        lappend failed "$label: $problem ([dict get $run folder])"
    }
    flush stdout

    while {$running < $jobs && [llength $queue] > 0} {
        Launch
    }
    if {$done == $total} {
        set ::gmid::sweep::finished 1
    }
}

# Write the grid file of a device
proc gmid::sweep::WriteGrid {out device grid} {
    set file [file join $out $device.grid]
    set channel [open $file.tmp w]
    puts $channel "# gmid grid"
    puts $channel "device $device"
    foreach axis {vsb l vgs vds} {
        puts $channel "$axis [dict get $grid $axis]"
    }
    close $channel
    file rename -force $file.tmp $file
}

# Report a usage error
proc gmid::sweep::Usage {message} {
    puts stderr "sweep: $message"
    puts stderr "usage: tclsh gmid/sweep.tcl ?-out FOLDER? ?-jobs N? ?-sets {specified long}?"
    exit 2
}

proc gmid::sweep::main {arguments} {
    variable root
    variable kit
    variable total
    variable jobs
    variable queue
    variable failed
    variable models
    variable sets

    # parse the options
    set out [file join $root build gmid]
    set chosen [dict keys $sets]
    if {[catch {exec nproc} jobs] || ![string is integer -strict $jobs]} {
        set jobs 1
    }
    if {[llength $arguments] % 2 != 0} {
        Usage "options come in pairs"
    }
    foreach {option value} $arguments {
        switch -- $option {
            -out {set out $value}
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    Usage "-jobs needs a positive integer"
                }
                set jobs $value
            }
            -sets {
                if {[catch {llength $value}] || [llength $value] == 0} {
                    Usage "-sets needs a list of table sets"
                }
                foreach name $value {
                    if {![dict exists $sets $name]} {
                        Usage "unknown table set $name, expected one of [dict keys $sets]"
                    }
                }
                set chosen [lsort -unique $value]
            }
            default {Usage "unknown option $option"}
        }
    }
    set out [file normalize $out]

    # check the tools
    if {![info exists ::env(PDK_ROOT)]} {
        puts stderr "sweep: PDK_ROOT is not set"
        exit 1
    }
    set init [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        puts stderr "sweep: no ngspice setup of $kit at $init"
        exit 1
    }
    if {[auto_execok ngspice] eq {}} {
        puts stderr "sweep: ngspice is not on PATH"
        exit 1
    }
    set ::env(PDK) $kit

    # Remove the grid files of every chosen set first, so that a failed
    # sweep never leaves a table set that loads.
    set targets {}
    foreach name $chosen {
        set folder [file normalize [file join $out [dict get $sets $name folder]]]
        set grid [Grid $name]
        file mkdir $folder
        foreach device [dict keys $models] {
            file delete -force [file join $folder $device.grid]
        }
        dict set targets $name [dict create out $folder grid $grid]
    }

    # queue the runs
    set folders {}
    dict for {name target} $targets {
        set setOut [dict get $target out]
        set grid [dict get $target grid]
        foreach device [dict keys $models] {
            foreach vsb [dict get $grid vsb] {
                foreach l [dict get $grid l] {
                    set folder [Prepare $setOut $device $vsb $l]
                    if {[lsearch -exact $folders $folder] >= 0} {
                        error "sweep: run $folder is queued twice"
                    }
                    lappend folders $folder
                    lappend queue [dict create set $name device $device vsb $vsb l $l \
                        folder $folder out $setOut grid $grid start [clock milliseconds]]
                }
            }
        }
        puts "sweep: set $name, [llength [dict get $grid l]] lengths from [lindex [dict get $grid l] 0]\
            to [lindex [dict get $grid l] end] um, into $setOut"
    }
    set total [llength $queue]
    puts "sweep: $total runs on $jobs jobs"
    flush stdout

    # run them
    set start [clock milliseconds]
    while {$::gmid::sweep::running < $jobs && [llength $queue] > 0} {
        Launch
    }
    vwait ::gmid::sweep::finished
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]

    # A failed run of either set fails the whole sweep and writes no grid file.
    if {[llength $failed] > 0} {
        puts stderr "sweep: [llength $failed] of $total runs failed after $seconds s"
        foreach line $failed {
            puts stderr "  $line"
        }
        exit 1
    }
    dict for {name target} $targets {
        foreach device [dict keys $models] {
            WriteGrid [dict get $target out] $device [dict get $target grid]
        }
    }
    puts "sweep: $total tables written in $seconds s"
}

gmid::sweep::main $argv
