# Long-channel gm/Id tables against ngspice

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass skip error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gmid size.tcl]
set tables [file join $root build gmid]
set runs [file join $root build gmidlong]
set kit ihp-sg13g2
set models {nmos sg13_lv_nmos pmos sg13_lv_pmos}

# Relative tolerances. The current is interpolated linearly in vgs, which
# reads up to about 1% high halfway between 20 mV steps in weak inversion.
set gmidTolerance 0.01
set currentTolerance 0.015
set stepTolerance 0.02

puts "gmidlong.test: tables [file join $tables long]"
puts "gmidlong.test: ngspice runs in $runs"
flush stdout

# Compare numbers to a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Load the long set once
proc longTable {type} {
    if {![info exists ::long($type)]} {
        set ::long($type) [list [catch {gmid::load_device [file join $::tables long] $type} handle] $handle]
    }
    lassign $::long($type) status handle
    if {$status} {
        error "long-channel tables of $type do not load: $handle"
    }
    return $handle
}

# Run ngspice on one device at one gate bias and a list of drain biases
proc operatingPoints {type l vgs drains} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq {}} {
        error "ngspice is not on PATH"
    }
    set model [dict get $::models $type]
    set name [format %s_l%g_vgs%g $type $l $vgs]
    set folder [file join $::runs $name]
    file mkdir $folder
    file delete -force [file join $folder data.txt]

    # Copy the kit's .spiceinit and hold ngspice to one thread.
    set channel [open [file join $::env(PDK_ROOT) $::kit libs.tech ngspice .spiceinit] r]
    set init [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $init
    puts $channel "set num_threads=1"
    close $channel

    # Turn the pmos around, as the sweep does, so that every bias is a magnitude.
    if {$type eq "nmos"} {
        set sources [list "Vgs g 0 $vgs" "Vds d 0 [lindex $drains 0]"]
        set source Vds
    } else {
        set sources [list "Vsg 0 g $vgs" "Vsd 0 d [lindex $drains 0]"]
        set source Vsd
    }
    set ids "@n.xm1.n$model\[ids\]"
    set gm "@n.xm1.n$model\[gm\]"
    set lines [list "gm/Id check $model l $l vgs $vgs" ".lib cornerMOSlv.lib mos_tt" ".temp 26.85" \
        {*}$sources "xm1 d g 0 0 $model w=1u l=${l}u ng=1 m=1" ".control" "save $ids $gm"]
    foreach drain $drains {
        lappend lines "alter $source dc=$drain" "op" "let current = abs($ids)" "let slope = abs($gm)" \
            "echo result $drain \$&current \$&slope >> data.txt"
    }
    lappend lines ".endc" ".end"
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel

    puts "gmidlong.test: ngspice $type l $l um vgs $vgs V vds [join $drains {, }] V"
    flush stdout
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=$::kit ngspice -b deck.sp > log.txt 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    set channel [open [file join $folder log.txt] r]
    set log [read $channel]
    close $channel
    foreach line [split $log \n] {
        if {[regexp -nocase {\merror\M|aborted|timestep too small} $line]} {
            error "ngspice reported \"[string trim $line]\" in $folder"
        }
    }

    # read one result line per drain bias
    set file [file join $folder data.txt]
    if {![file isfile $file]} {
        error "ngspice wrote no results in $folder"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set points {}
    foreach line [split [string trim $text] \n] {
        lassign $line word drain ids gm
        if {$word ne "result" || ![string is double -strict $ids] || ![string is double -strict $gm] || $ids <= 0} {
            error "unreadable result \"$line\" in $file"
        }
        lappend points [dict create vds $drain id $ids gm $gm]
    }
    if {[llength $points] != [llength $drains]} {
        error "[llength $points] results for [llength $drains] drain biases in $file"
    }
    return $points
}

# Compare table and ngspice at one bias
proc compare {type l vgs vds} {
    set handle [longTable $type]
    set point [lindex [operatingPoints $type $l $vgs [list $vds]] 0]
    set simulated [expr {[dict get $point gm] / [dict get $point id]}]
    set table [gmid::lookup $handle gm/id $l 0 $vgs $vds]
    set tableId [gmid::lookup $handle id $l 0 $vgs $vds]
    puts [format "gmidlong.test: %s l %g: gm/Id %.4f table %.4f, id %.4g A table %.4g A" \
        $type $l $simulated $table [dict get $point id] $tableId]
    list [near $table $simulated $::gmidTolerance] [near $tableId [dict get $point id] $::currentTolerance]
}

# Compare the drain step of the sizing with ngspice
proc compareStep {type l gmid vds} {
    set handle [longTable $type]
    set size [gmid::size_device $handle $gmid 10e-6 $l $vds 0]
    set vgs [format %.6f [dict get $size vgs]]
    set stepped [expr {$vds + $gmid::drainStep}]
    lassign [operatingPoints $type $l $vgs [list $vds $stepped]] low high
    set simulated [expr {[dict get $high id] / [dict get $low id] - 1}]
    set gmidSimulated [expr {[dict get $low gm] / [dict get $low id]}]
    puts [format "gmidlong.test: %s l %g gm/Id %g (ngspice %.3f) at vgs %s: drain step %.3f%% table %.3f%%" \
        $type $l $gmid $gmidSimulated $vgs [expr {$simulated * 100}] [expr {[dict get $size step] * 100}]]
    near [dict get $size step] $simulated $::stepTolerance
}

# table points

test long-1 {pmos at a table length, vsg 0.45 V, vsd 0.6 V} -body {
    compare pmos 4 0.45 0.6
} -result {1 1}

test long-2 {nmos at a table length, vgs 0.35 V, vds 0.3 V} -body {
    compare nmos 8 0.35 0.3
} -result {1 1}

# between table lengths

test long-3 {pmos between table lengths} -body {
    compare pmos 2.75 0.45 0.6
} -result {1 1}

test long-4 {nmos between table lengths} -body {
    compare nmos 9.5 0.35 0.3
} -result {1 1}

# drain step

test step-1 {nmos drain step from 0.5 V at l 4 um, gm/Id 15} -body {
    compareStep nmos 4 15 0.5
} -result 1

test step-2 {nmos drain step from 0.5 V at l 16 um, gm/Id 15} -body {
    compareStep nmos 16 15 0.5
} -result 1

# range

test range-1 {a length past the long set fails the sizing} -body {
    set devices [gmid::design_script "device c M1 nmos -gmid 15 -id 10u -l 20u -vds 0.5" inline]
    gmid::size_devices $devices $tables {}
} -returnCodes error -result {c M1: l 20 um is outside both table sets (0.13 .. 0.987 um and 1 .. 16 um)}

test range-2 {a length past the long set fails a lookup} -body {
    gmid::lookup [longTable pmos] gm/id 16.5 0 0.45 0.6
} -returnCodes error -result {l 16.5 is outside the table range 1 .. 16}

test range-3 {a run on a kit that is not installed fails} -setup {
    set kit $::kit
    set ::kit nokit
} -body {
    operatingPoints nmos 4 0.35 {0.3}
} -cleanup {
    set ::kit $kit
} -returnCodes error -match glob -result {couldn't open "*/nokit/libs.tech/ngspice/.spiceinit"*}

# summary
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
puts "gmidlong.test: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
