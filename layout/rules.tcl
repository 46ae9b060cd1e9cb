# Layout rule measure

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set python /opt/eda/bin/python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}

# Take the drawn cells of a simulated netlist
# signoff marks each cell that it extracted, and the measure reads that cell's
# GDS, so the layouts measured are the ones the run simulates.
proc drawn_cells {netlist} {
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set cells [regexp -all -inline -line {^\*\s*(\S+), extracted by \S+} $text]
    set names {}
    foreach {line name} $cells {
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "netlist $netlist holds no extracted cell, so there is no layout to measure"
    }
    return [lsort -unique $names]
}

# Read the options
set layouts {}
if {[lindex $argv 0] eq "-netlist"} {
    set folder [file join $root build layout]
    if {[llength $argv] == 4 && [lindex $argv 2] eq "-layouts"} {
        set folder [lindex $argv 3]
    } elseif {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/rules.tcl -netlist NETLIST ?-layouts FOLDER? | GDS ..."
        exit 2
    }
    if {[catch {drawn_cells [lindex $argv 1]} cells]} {
        puts stderr "rules: $cells"
        exit 2
    }
    foreach cell $cells {
        lappend layouts [file join $folder $cell.gds]
    }
    puts "rules: drawn cells [join $cells {, }]"
} else {
    # Expand patterns that no shell expanded, and pass the rest on for the measure to refuse
    foreach name $argv {
        set found [lsort [glob -nocomplain -- $name]]
        if {[llength $found] == 0} {
            lappend layouts $name
        } else {
            lappend layouts {*}$found
        }
    }
}

try {
    exec $python [file join $here rules.py] {*}$layouts >@ stdout 2>@ stderr
} trap CHILDSTATUS {message options} {
    exit [lindex [dict get $options -errorcode] 2]
} on error {message} {
    puts stderr "rules: cannot run $python: $message"
    exit 2
}
