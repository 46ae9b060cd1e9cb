# Netlisted device sizes against the gm/Id sizing

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass skip error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gmid size.tcl]

# The environment can point the test at other inputs (GMID_DESIGN,
# GMID_TABLES, GMID_NETLISTS), relative to the checkout.
proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        set default $::env($name)
    }
    return [file join $::root $default]
}
set design [setting GMID_DESIGN design/sizing.tcl]
set tables [setting GMID_TABLES build/gmid]
set netlists [setting GMID_NETLISTS build/xschem]
set tolerance 1e-3

puts "sizing.test: design $design"
puts "sizing.test: tables $tables"
puts "sizing.test: netlists $netlists"

# Read the devices of one netlisted cell
proc readCell {cell} {
    set file [file join $::netlists $cell.spice]
    if {![file isfile $file]} {
        error "missing netlist $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    # join continuation lines
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Take the subcircuit of the cell, or the top level when the cell
    # was netlisted without one.
    set body {}
    set inside {}
    set found 0
    set subcircuits {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [lindex $words 1]
            lappend subcircuits $inside
            if {[string equal -nocase $inside $cell]} {
                set found 1
                set body {}
            }
            continue
        }
        if {$keyword eq ".ends"} {
            if {[string equal -nocase $inside $cell]} {
                break
            }
            set inside {}
            continue
        }
        if {$inside eq {} && !$found || [string equal -nocase $inside $cell]} {
            lappend body $line
        }
    }

    if {!$found && [llength $subcircuits] > 0} {
        error "netlist $file has no subcircuit $cell, only [join $subcircuits {, }]"
    }

    set devices [dict create]
    foreach line $body {
        if {$line eq "" || [string index $line 0] in {* . ;}} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $words 0]]
        set parameters [dict create]
        set model {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] [string trim $value "'\"{}"]
            } elseif {[dict size $parameters] == 0} {
                set model $word
            }
        }
        dict set devices $name [dict create model $model parameters $parameters line $line]
    }
    return $devices
}

# Cache the netlist of a cell
proc cellDevices {cell} {
    if {![info exists ::cellCache($cell)]} {
        set ::cellCache($cell) [list [catch {readCell $cell} result] $result]
    }
    lassign $::cellCache($cell) status result
    if {$status} {
        error $result
    }
    return $result
}

# Check one instance against its sizing
proc checkInstance {cell instance size} {
    set devices [cellDevices $cell]
    set found {}
    foreach name [list X$instance $instance] {
        if {[dict exists $devices [string toupper $name]]} {
            set found [dict get $devices [string toupper $name]]
            break
        }
    }
    if {$found eq {}} {
        error "instance $instance (X$instance) is missing from netlist $cell"
    }

    set model sg13_lv_[dict get $size type]
    if {![string equal -nocase [dict get $found model] $model]} {
        error "$cell $instance is [dict get $found model], expected $model"
    }
    set problems {}
    foreach key {w l} {
        if {![dict exists $found parameters $key]} {
            error "$cell $instance has no $key: [dict get $found line]"
        }
        set text [dict get $found parameters $key]
        if {[catch {gmid::spice_value $text} value]} {
            error "$cell $instance $key=$text is not parsed"
        }
        set value [expr {$value * 1e6}]
        set expected [dict get $size $key]
        if {abs($value - $expected) > $::tolerance} {
            lappend problems "$key=$text but the sizing gives [format %g $expected]u"
        }
    }
    if {[llength $problems] > 0} {
        error "$cell $instance: [join $problems {, }]"
    }
    return ok
}

# derive the sizes
set status [catch {gmid::size_design $design $tables stdout} sizes]

test sizing-derive {the design is sized from the tables} -body {
    if {$status} {
        error $sizes
    }
    expr {[dict size $sizes] > 0}
} -result 1

if {!$status} {
    dict for {cell instances} $sizes {
        test sizing-$cell "netlist of cell $cell" -body {
            cellDevices $cell
            return ok
        } -result ok
        dict for {instance size} $instances {
            test sizing-$cell-$instance "$cell $instance holds its sizing" -body {
                checkInstance $cell $instance $size
            } -result ok
        }
    }
}

# summary
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
puts "sizing.test: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
