# Device sizing from gm/Id tables
#
# The design file is a Tcl script, evaluated in a safe interpreter, of calls
#     device CELL INSTANCES TYPE -gmid GMID -id ID -l L -vds VDS ?-vsb VSB?
# Every instance in the list INSTANCES of cell CELL gets one W and L. TYPE is
# nmos or pmos. GMID is in 1/V, ID is the drain current in A and L the drawn
# length in m, while VDS and VSB are bias magnitudes in V (VSB defaults to 0).
# Numbers take the SPICE suffixes f p n u m k meg, so 10u is 10 uA and 4u is
# 4 um, and a length over 1 mm is rejected as a missing suffix. Instance names
# are schematic names (M1), which xschem netlists as XM1.
#     device krevo_core M1 nmos -gmid 16 -id 10u -l 4u -vds 0.5 -vsb 0

source [file join [file dirname [file normalize [info script]]] lut.tcl]

namespace eval gmid {
    variable sizeRoot [file dirname [file dirname [file normalize [info script]]]]
    variable sizeScript [file normalize [info script]]
    variable loaded
    variable grain 0.05
    variable minimumWidth 0.15
}

# Read a SPICE number
proc gmid::spice_value {text} {
    set exponents {f -15 p -12 n -9 u -6 m -3 k 3 meg 6 g 9 t 12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:[eE]([-+]?[0-9]+))?(meg|[fpnumkgt])?$} \
            [string trim $text] -> mantissa exponent suffix]} {
        error "\"$text\" is not a number"
    }

    # Apply the suffix to the decimal exponent, so that 10u reads as exactly 1e-5.
    if {$exponent eq ""} {
        set exponent 0
    }
    scan $exponent %d exponent
    if {$suffix ne ""} {
        incr exponent [dict get $exponents [string tolower $suffix]]
    }
    return [expr {double("${mantissa}e$exponent")}]
}

# Collect one device call of a design file
proc gmid::DesignDevice {args} {
    variable designDevices
    set usage "device CELL INSTANCES nmos|pmos -gmid GMID -id ID -l L -vds VDS ?-vsb VSB?"
    if {[llength $args] < 3 || [llength $args] % 2 == 0} {
        error "wrong arguments, expected \"$usage\""
    }
    lassign $args cell instances type
    if {$cell eq "" || [catch {llength $instances}] || [llength $instances] == 0} {
        error "a device needs a cell and at least one instance"
    }
    if {$type ni {nmos pmos}} {
        error "type \"$type\" must be nmos or pmos"
    }

    set options [dict create -vsb 0]
    foreach {option value} [lrange $args 3 end] {
        if {$option ni {-gmid -id -l -vds -vsb}} {
            error "unknown option \"$option\", expected \"$usage\""
        }
        dict set options $option $value
    }
    set record [dict create cell $cell type $type]
    foreach option {-gmid -id -l -vds -vsb} key {gmid id l vds vsb} {
        if {![dict exists $options $option]} {
            error "$cell $instances: option $option is missing"
        }
        if {[catch {spice_value [dict get $options $option]} value]} {
            error "$cell $instances: $option $value"
        }
        dict set record $key $value
    }
    foreach key {gmid id l} {
        if {[dict get $record $key] <= 0} {
            error "$cell $instances: $key must be positive"
        }
    }
    foreach key {vds vsb} {
        if {[dict get $record $key] < 0} {
            error "$cell $instances: $key is a magnitude and must not be negative"
        }
    }

    # lengths in um from here on
    dict set record l [expr {double([format %.12g [expr {[dict get $record l] * 1e6}]])}]
    if {[dict get $record l] > 1000} {
        error "$cell $instances: -l [dict get $options -l] is longer than 1 mm, a suffix such as 4u is missing"
    }

    foreach instance $instances {
        foreach earlier $designDevices {
            if {[dict get $earlier cell] eq $cell && $instance in [dict get $earlier instances]} {
                error "$cell $instance is listed twice"
            }
        }
    }
    if {[llength [lsort -unique $instances]] != [llength $instances]} {
        error "$cell: an instance is listed twice in \"$instances\""
    }
    dict set record instances $instances
    lappend designDevices $record
    return
}

# Evaluate design text into device records
proc gmid::design_script {script {source design}} {
    variable designDevices {}
    set child [interp create -safe]
    interp alias $child device {} gmid::DesignDevice

    # Evaluate one complete command at a time, so that an error can name its line.
    set command {}
    set line 0
    set first 1
    set status 0
    foreach text [split $script \n] {
        incr line
        if {$command eq {}} {
            set first $line
        }
        append command $text \n
        if {![info complete $command]} {
            continue
        }
        set status [catch {$child eval $command} message]
        if {$status} {
            break
        }
        set command {}
    }
    interp delete $child
    if {$status} {
        error "$source:$first: $message"
    }
    if {[string trim $command] ne {}} {
        error "$source:$first: incomplete command"
    }
    if {[llength $designDevices] == 0} {
        error "$source: lists no device"
    }
    return $designDevices
}

# Read a design file
proc gmid::read_design {file} {
    if {![file isfile $file]} {
        error "missing design file $file"
    }
    set channel [open $file r]
    set script [read $channel]
    close $channel
    return [design_script $script $file]
}

# Load the tables of a device type once
proc gmid::tables_for {folder type} {
    variable loaded
    set key [list [file normalize $folder] $type]
    if {![info exists loaded($key)]} {
        set loaded($key) [load_device $folder $type]
    }
    return $loaded($key)
}

# Size one device
proc gmid::size_device {lut gmid id l vds vsb} {
    variable grain
    variable minimumWidth
    set lengths [dict get [describe $lut] l]
    set shortest [lindex $lengths 0]
    set longest [lindex $lengths end]
    if {$l < $shortest - 1e-9} {
        error "l $l um is shorter than the shortest table ($shortest um)"
    }

    # Size a device longer than the tables at the longest table, with its
    # current density scaled by longest/l.
    set note {}
    set scale 1.0
    set tableLength $l
    if {$l > $longest + 1e-9} {
        set scale [expr {$longest / $l}]
        set tableLength $longest
        set note "l [format %g $l] um is longer than the longest table, so it is sized\
            from the $longest um table with id/W scaled by $longest/[format %g $l]"
    }

    set vgs [vgs_for_gmid $lut $gmid $tableLength $vsb $vds]
    set density [expr {[lookup $lut id/w $tableLength $vsb $vgs $vds] * $scale}]
    if {$density <= 0} {
        error "id/W is not positive at vgs $vgs"
    }
    set width [expr {$id / $density}]
    set rounded [expr {max($minimumWidth, round($width / $grain) * $grain)}]
    set rounded [expr {double([format %.4f $rounded])}]
    return [dict create w $rounded l $l vgs $vgs idw $density exact $width note $note]
}

# Format a current with a SPICE suffix
proc gmid::FormatCurrent {value} {
    foreach {suffix scale} {m 1e-3 u 1e-6 n 1e-9 p 1e-12} {
        if {abs($value) >= $scale * 0.999999} {
            return [format %g [expr {$value / $scale}]]$suffix
        }
    }
    return [format %g $value]
}

# Format one report row
proc gmid::ReportRow {cell instance type gmid id l w vgs idw} {
    return [format "%-16s %-10s %-4s %6s %8s %8s %8s %7s %11s" \
        $cell $instance $type $gmid $id $l $w $vgs $idw]
}

# Report heading
proc gmid::ReportHeading {} {
    return [ReportRow cell instance type gm/Id id l(um) w(um) vgs(V) id/W(uA/um)]
}

# Report row of one sized instance
proc gmid::EntryRow {cell instance entry} {
    dict with entry {
        return [ReportRow $cell $instance $type [format %g $gmid] [FormatCurrent $id] \
            [format %g $l] [format %.2f $w] [format %.4f $vgs] [format %.4g [expr {$idw * 1e6}]]]
    }
}

# Size a list of device records
proc gmid::size_devices {devices tables {channel stdout}} {
    set result [dict create]
    if {$channel ne {}} {
        puts $channel [ReportHeading]
        flush $channel
    }
    foreach device $devices {
        set cell [dict get $device cell]
        set instances [dict get $device instances]
        set lut [tables_for $tables [dict get $device type]]
        if {[catch {
            size_device $lut [dict get $device gmid] [dict get $device id] \
                [dict get $device l] [dict get $device vds] [dict get $device vsb]
        } size]} {
            error "$cell $instances: $size"
        }
        if {[dict get $size note] ne {} && $channel ne {}} {
            puts $channel "note: $cell $instances: [dict get $size note]"
        }
        set entry [dict merge $size [dict remove $device cell instances]]
        foreach instance $instances {
            dict set result $cell $instance $entry
            if {$channel ne {}} {
                puts $channel [EntryRow $cell $instance $entry]
                flush $channel
            }
        }
    }
    return $result
}

# Size every device of a design file
proc gmid::size_design {design tables {channel stdout}} {
    return [size_devices [read_design $design] $tables $channel]
}

# Write a sizing result as a table
proc gmid::write_report {file result} {
    set channel [open $file w]
    puts $channel "# [ReportHeading]"
    set notes {}
    dict for {cell instances} $result {
        dict for {instance entry} $instances {
            puts $channel [EntryRow $cell $instance $entry]
            if {[dict get $entry note] ne {}} {
                lappend notes "# note: $cell $instance: [dict get $entry note]"
            }
        }
    }
    if {[llength $notes] > 0} {
        puts $channel [join $notes \n]
    }
    close $channel
}

proc gmid::size_main {arguments} {
    variable sizeRoot
    set tables [file join $sizeRoot build gmid]
    set design [file join $sizeRoot design sizing.tcl]
    set out {}
    if {[llength $arguments] % 2 != 0} {
        puts stderr "usage: tclsh gmid/size.tcl ?-tables FOLDER? ?-design FILE? ?-out FILE?"
        return 2
    }
    foreach {option value} $arguments {
        switch -- $option {
            -tables {set tables $value}
            -design {set design $value}
            -out {set out $value}
            default {
                puts stderr "size: unknown option $option"
                puts stderr "usage: tclsh gmid/size.tcl ?-tables FOLDER? ?-design FILE? ?-out FILE?"
                return 2
            }
        }
    }
    if {[catch {
        set result [size_design $design $tables stdout]
        if {$out ne {}} {
            write_report $out $result
            puts "size: report written to $out"
        }
    } message]} {
        puts stderr "size: $message"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $gmid::sizeScript} {
    exit [gmid::size_main $::argv]
}
