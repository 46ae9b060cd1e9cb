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
# A device that must be an exact multiple of one sized earlier, such as the
# wide side of a pair or a fractional copy, takes that device's W times COUNT
# and its L, and is read at its own current:
#     scaled CELL INSTANCES TYPE -of INSTANCE -count COUNT -id ID -vds VDS ?-vsb VSB?
#     scaled CELL INSTANCES TYPE -of {CELL INSTANCE} -count COUNT -id ID -vds VDS ?-vsb VSB?
# Its W is rounded to the 5 nm drawing grid, not to the 0.05 um grain of a
# sized device, so that a ratio of copies holds exactly.

source [file join [file dirname [file normalize [info script]]] lut.tcl]

namespace eval gmid {
    variable sizeRoot [file dirname [file dirname [file normalize [info script]]]]
    variable sizeScript [file normalize [info script]]
    variable loaded
    variable grain 0.05
    variable drawingGrid 0.005
    variable minimumWidth 0.15
    variable longFolder long

    # Step the drain by the width of the supply range (1.08 to 1.32 V), which
    # the non-diode devices of the core take whole.
    variable drainStep 0.24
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

# Read the cell, instances, type and options of a design call
proc gmid::DesignHead {usage allowed arguments} {
    if {[llength $arguments] < 3 || [llength $arguments] % 2 == 0} {
        error "wrong arguments, expected \"$usage\""
    }
    lassign $arguments cell instances type
    if {$cell eq "" || [catch {llength $instances}] || [llength $instances] == 0} {
        error "a device needs a cell and at least one instance"
    }
    if {$type ni {nmos pmos}} {
        error "type \"$type\" must be nmos or pmos"
    }
    set options [dict create -vsb 0]
    foreach {option value} [lrange $arguments 3 end] {
        if {$option ni $allowed} {
            error "unknown option \"$option\", expected \"$usage\""
        }
        dict set options $option $value
    }
    return [list $cell $instances $type $options]
}

# Refuse an instance that an earlier call of the design sized
proc gmid::CheckListed {cell instances} {
    variable designDevices
    foreach instance $instances {
        foreach earlier $designDevices {
            if {[dict get $earlier cell] eq $cell && $instance in [dict get $earlier instances]} {
                error "$cell $instance is listed twice"
            }
        }
    }
}

# Collect one device call of a design file
proc gmid::DesignDevice {args} {
    variable designDevices
    set usage "device CELL INSTANCES nmos|pmos -gmid GMID -id ID -l L -vds VDS ?-vsb VSB?"
    lassign [DesignHead $usage {-gmid -id -l -vds -vsb} $args] cell instances type options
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

    CheckListed $cell $instances
    if {[llength [lsort -unique $instances]] != [llength $instances]} {
        error "$cell: an instance is listed twice in \"$instances\""
    }
    dict set record instances $instances
    lappend designDevices $record
    return
}

# Collect one scaled device of a design file
proc gmid::DesignScaled {args} {
    variable designDevices
    set usage "scaled CELL INSTANCES nmos|pmos -of INSTANCE -count COUNT -id ID -vds VDS ?-vsb VSB?"
    lassign [DesignHead $usage {-of -count -id -vds -vsb} $args] cell instances type options
    foreach option {-of -count -id -vds} {
        if {![dict exists $options $option]} {
            error "$cell $instances: option $option is missing"
        }
    }

    # Find the device it scales, in the same cell or as "CELL INSTANCE"
    set of [dict get $options -of]
    if {[catch {llength $of} count] || $count < 1 || $count > 2} {
        error "$cell $instances: -of takes an instance or a cell and an instance"
    }
    if {$count == 1} {
        set of [list $cell $of]
    }
    lassign $of ofCell ofInstance
    set base {}
    foreach earlier $designDevices {
        if {[dict get $earlier cell] eq $ofCell && $ofInstance in [dict get $earlier instances]} {
            set base $earlier
        }
    }
    if {$base eq {}} {
        error "$cell $instances: -of names no device sized earlier ($ofCell $ofInstance)"
    }
    if {[dict get $base type] ne $type} {
        error "$cell $instances: $ofCell $ofInstance is [dict get $base type], not $type"
    }

    set record [dict create cell $cell type $type of $of l [dict get $base l]]
    foreach option {-count -id -vds -vsb} key {count id vds vsb} {
        if {[catch {spice_value [dict get $options $option]} value]} {
            error "$cell $instances: $option $value"
        }
        dict set record $key $value
    }
    foreach key {count id} {
        if {[dict get $record $key] <= 0} {
            error "$cell $instances: $key must be positive"
        }
    }
    foreach key {vds vsb} {
        if {[dict get $record $key] < 0} {
            error "$cell $instances: $key is a magnitude and must not be negative"
        }
    }
    CheckListed $cell $instances
    dict set record instances $instances
    lappend designDevices $record
    return
}

# Evaluate design text into device records
proc gmid::design_script {script {source design}} {
    variable designDevices {}
    set child [interp create -safe]
    interp alias $child device {} gmid::DesignDevice
    interp alias $child scaled {} gmid::DesignScaled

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

# Read the length axis of a table set
proc gmid::SetLengths {folder type} {
    return [dict get [ReadGrid [file join $folder $type.grid] $type] l]
}

# Choose the table set of a length
proc gmid::table_set {tables type l} {
    variable longFolder
    set length [format %g $l]
    set lengths [SetLengths $tables $type]
    set shortest [lindex $lengths 0]
    set top [lindex $lengths end]
    if {$l < $shortest - 1e-9} {
        error "l $length um is shorter than the shortest table ($shortest um)"
    }
    if {$l <= $top + 1e-9} {
        return [list specified $tables]
    }

    # Read a longer device from the long-channel set beside the specified one,
    # because scaling id/W from the top length misses the shift of vgs with L.
    set long [file join $tables $longFolder]
    if {![file isfile [file join $long $type.grid]]} {
        error "l $length um is longer than the specified tables ($top um) and there is no\
            long-channel grid [file join $long $type.grid]"
    }
    set lengths [SetLengths $long $type]
    set first [lindex $lengths 0]
    set last [lindex $lengths end]
    if {$l < $first - 1e-9 || $l > $last + 1e-9} {
        error "l $length um is outside both table sets ($shortest .. $top um and $first .. $last um)"
    }
    return [list long $long]
}

# Size one device
proc gmid::size_device {lut gmid id l vds vsb} {
    variable grain
    variable minimumWidth
    variable drainStep

    set vgs [vgs_for_gmid $lut $gmid $l $vsb $vds]
    set density [lookup $lut id/w $l $vsb $vgs $vds]
    if {$density <= 0} {
        error "id/W is not positive at vgs $vgs"
    }
    set width [expr {$id / $density}]
    set rounded [expr {max($minimumWidth, round($width / $grain) * $grain)}]
    set rounded [expr {double([format %.4f $rounded])}]

    # read the drain step at the same gate bias
    set top [lindex [dict get [describe $lut] vds] end]
    set stepped [expr {$vds + $drainStep}]
    if {$stepped > $top + 1e-9} {
        error "the drain step to vds [format %g $stepped] V is past the top of the tables ($top V)"
    }
    set current [lookup $lut id $l $vsb $vgs $vds]
    if {$current <= 0} {
        error "id is not positive at vgs $vgs vds $vds"
    }
    set step [expr {[lookup $lut id $l $vsb $vgs $stepped] / $current - 1}]

    return [dict create w $rounded l $l vgs $vgs idw $density exact $width step $step]
}

# Read a scaled device at its own current
# Its W is the base device's rounded W times the count, on the drawing grid,
# and its vgs is the one at which the tables give its current density.
proc gmid::size_scaled {lut base count id l vds vsb} {
    variable drawingGrid
    variable drainStep
    set width [expr {double([format %.4f [expr {round([dict get $base w] * $count / $drawingGrid) * $drawingGrid}]])}]
    if {$width <= 0} {
        error "[dict get $base w] um times $count rounds to no width"
    }
    set density [expr {$id / $width}]
    set axis [dict get [describe $lut] vgs]
    set low [lindex $axis 0]
    set high [lindex $axis end]
    set lowDensity [lookup $lut id/w $l $vsb $low $vds]
    set highDensity [lookup $lut id/w $l $vsb $high $vds]
    if {$density <= $lowDensity || $density >= $highDensity} {
        error "id/W [format %.4g $density] A/um is outside the tables at l $l vds $vds vsb $vsb"
    }
    for {set step 0} {$step < 60} {incr step} {
        set vgs [expr {($low + $high) / 2.0}]
        if {[lookup $lut id/w $l $vsb $vgs $vds] < $density} {
            set low $vgs
        } else {
            set high $vgs
        }
    }
    set vgs [expr {($low + $high) / 2.0}]
    set gmid [lookup $lut gm/id $l $vsb $vgs $vds]

    set top [lindex [dict get [describe $lut] vds] end]
    set stepped [expr {$vds + $drainStep}]
    if {$stepped > $top + 1e-9} {
        error "the drain step to vds [format %g $stepped] V is past the top of the tables ($top V)"
    }
    set current [lookup $lut id $l $vsb $vgs $vds]
    set shift [expr {[lookup $lut id $l $vsb $vgs $stepped] / $current - 1}]
    return [dict create w $width l $l vgs $vgs idw $density exact $width step $shift gmid $gmid]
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
proc gmid::ReportRow {cell instance type gmid id l w vgs idw step tables} {
    return [format "%-16s %-10s %-4s %6s %8s %8s %8s %7s %11s %8s  %s" \
        $cell $instance $type $gmid $id $l $w $vgs $idw $step $tables]
}

# Report heading
proc gmid::ReportHeading {} {
    return [ReportRow cell instance type gm/Id id l(um) w(um) vgs(V) id/W(uA/um) dId(%) tables]
}

# Report legend
proc gmid::ReportLegend {} {
    variable drainStep
    return "dId is the drain current's change for a $drainStep V drain step from vds at the same vgs"
}

# Report row of one sized instance
proc gmid::EntryRow {cell instance entry} {
    dict with entry {
        return [ReportRow $cell $instance $type [format %g $gmid] [FormatCurrent $id] \
            [format %g $l] [format %.2f $w] [format %.4f $vgs] [format %.4g [expr {$idw * 1e6}]] \
            [format %.2f [expr {$step * 100}]] $tables]
    }
}

# Size a list of device records
proc gmid::size_devices {devices tables {channel stdout}} {
    set result [dict create]
    if {$channel ne {}} {
        puts $channel [ReportLegend]
        puts $channel [ReportHeading]
        flush $channel
    }
    foreach device $devices {
        set cell [dict get $device cell]
        set instances [dict get $device instances]
        if {[catch {
            lassign [table_set $tables [dict get $device type] [dict get $device l]] tableSet folder
            set lut [tables_for $folder [dict get $device type]]
            if {[dict exists $device of]} {
                size_scaled $lut [dict get $result {*}[dict get $device of]] [dict get $device count] \
                    [dict get $device id] [dict get $device l] [dict get $device vds] [dict get $device vsb]
            } else {
                size_device $lut [dict get $device gmid] [dict get $device id] \
                    [dict get $device l] [dict get $device vds] [dict get $device vsb]
            }
        } size]} {
            error "$cell $instances: $size"
        }
        dict set size tables $tableSet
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
    puts $channel "# [ReportLegend]"
    puts $channel "# [ReportHeading]"
    dict for {cell instances} $result {
        dict for {instance entry} $instances {
            puts $channel [EntryRow $cell $instance $entry]
        }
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
