# gm/Id table lookup
#
# A table folder holds, for each device, a grid file DEVICE.grid and one
# table per (vsb, l) named DEVICE_vsbVSB_lL.tbl, with VSB and L spelled
# exactly as in the grid file. The grid file has one axis per line, the axis
# name followed by its ascending values (vsb, l, vgs and vds), plus a line
# "device DEVICE". A table starts with the header line
#     # gmid table device nmos ... w 1 vsb 0.2 l 0.225222 columns vgs vds id gm gds cgg vth
# in which the keys before "columns" include device, w, vsb and l, and the
# names after it give the columns of every following row. Each row holds one
# (vgs, vds) point of the grid. Lines that start with "#" before the header
# are comments. Voltages are in V and magnitudes for a pmos, l and w in um,
# id in A, gm and gds in S, cgg in F.

namespace eval gmid {
    variable tables
    variable values
    variable count 0
    variable required {vgs vds id gm gds cgg}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Name a table file
proc gmid::table_name {device vsb l} {
    return ${device}_vsb${vsb}_l${l}.tbl
}

# Check one number
proc gmid::is_finite {text} {
    variable number
    if {![regexp "^$number\$" $text]} {
        return 0
    }
    if {[catch {expr {abs(double($text)) <= 1.7976931348623157e308}} finite]} {
        return 0
    }
    return $finite
}

# Read the grid file of a device
proc gmid::ReadGrid {file device} {
    if {![file isfile $file]} {
        error "missing grid file $file"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set grid [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}]} {
            error "$file:$number: unparsed line \"$line\""
        }
        set key [lindex $line 0]
        if {[dict exists $grid $key]} {
            error "$file:$number: axis $key given twice"
        }
        dict set grid $key [lrange $line 1 end]
    }

    if {![dict exists $grid device] || [dict get $grid device] ne $device} {
        error "$file: the grid is not for device $device"
    }
    foreach axis {vsb l vgs vds} {
        if {![dict exists $grid $axis] || [llength [dict get $grid $axis]] == 0} {
            error "$file: axis $axis is missing"
        }
        set previous {}
        foreach value [dict get $grid $axis] {
            if {![is_finite $value]} {
                error "$file: axis $axis value \"$value\" is not a finite number"
            }
            if {$previous ne {} && $value <= $previous} {
                error "$file: axis $axis is not strictly ascending at $value"
            }
            set previous $value
        }
    }
    return $grid
}

# Parse a table header
proc gmid::ParseHeader {file line} {
    if {![regexp {^#\s*gmid\s+table\s+(.*)$} $line -> rest] || [catch {llength $rest}]} {
        error "$file: missing header line \"# gmid table ...\""
    }
    set split [lsearch -exact $rest columns]
    if {$split < 0 || $split % 2 != 0} {
        error "$file: garbled header, expected key value pairs then \"columns\""
    }
    set header [lrange $rest 0 [expr {$split - 1}]]
    set columns [lrange $rest [expr {$split + 1}] end]
    foreach key {device w vsb l} {
        if {![dict exists $header $key]} {
            error "$file: header names no $key"
        }
    }
    foreach key {w vsb l} {
        if {![is_finite [dict get $header $key]]} {
            error "$file: header $key \"[dict get $header $key]\" is not a finite number"
        }
    }
    if {[dict get $header w] <= 0} {
        error "$file: header w must be positive"
    }
    if {[llength [lsort -unique $columns]] != [llength $columns]} {
        error "$file: a column is named twice"
    }
    variable required
    foreach column $required {
        if {$column ni $columns} {
            error "$file: column $column is missing"
        }
    }
    dict set header columns $columns
    return $header
}

# Find a value on an axis
proc gmid::AxisIndex {axis value} {
    set tolerance [expr {1e-9 * max(1.0, abs([lindex $axis 0]), abs([lindex $axis end]))}]
    set index 0
    foreach point $axis {
        if {abs($value - $point) <= $tolerance} {
            return $index
        }
        incr index
    }
    return -1
}

# Read one table into the value store
proc gmid::ReadTable {handle file device isb il} {
    variable tables
    variable values

    if {![file isfile $file]} {
        error "missing table $file"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set grid [dict get $tables($handle) grid]
    set vgsAxis [dict get $grid vgs]
    set vdsAxis [dict get $grid vds]
    set ngs [llength $vgsAxis]
    set nds [llength $vdsAxis]

    # skip comments up to the header
    set row 0
    set header {}
    foreach line $lines {
        incr row
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^#\s*gmid\s+table} $line] || [string index $line 0] ne "#"} {
            set header [ParseHeader $file $line]
            break
        }
    }
    if {$header eq {}} {
        error "$file: missing header line \"# gmid table ...\""
    }

    # check the header against the grid
    if {[dict get $header device] ne $device} {
        error "$file: header device [dict get $header device], expected $device"
    }
    foreach key {vsb l} index [list $isb $il] {
        set expected [lindex [dict get $grid $key] $index]
        if {abs([dict get $header $key] - $expected) > 1e-9} {
            error "$file: header $key [dict get $header $key], expected $expected"
        }
    }
    set columns [dict get $header columns]
    set width [llength $columns]
    set gsColumn [lsearch -exact $columns vgs]
    set dsColumn [lsearch -exact $columns vds]

    # Grid values are looked up by their spelling first and by value only
    # when the spelling differs, which keeps the load of a full set fast.
    set gsIndex [dict create]
    set dsIndex [dict create]
    set index 0
    foreach value $vgsAxis {
        dict set gsIndex $value $index
        incr index
    }
    set index 0
    foreach value $vdsAxis {
        dict set dsIndex $value $index
        incr index
    }

    # Screen the whole body at once for characters and exponents that no finite
    # number has, and check field by field only where the screen fails.
    set body [join [lrange $lines $row end] \n]
    if {[string first # $body] >= 0} {
        regsub -all -line {^\s*#.*$} $body {} body
    }
    set clean [expr {![regexp {[^-+0-9.eE \t\r\n]|[eE][-+]?[0-9]{3}} $body]}]
    if {$clean && [catch {tcl::mathop::+ {*}$body}]} {
        set clean 0
    }

    # read the rows
    set store [lrepeat [expr {$ngs * $nds}] {}]
    set points 0
    foreach line [lrange $lines $row end] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$clean} {
            set fields $line
        } else {
            set fields [regexp -all -inline {\S+} $line]
        }
        if {[llength $fields] != $width} {
            error "$file:$row: [llength $fields] values, expected $width"
        }
        if {!$clean} {
            foreach field $fields column $columns {
                if {![is_finite $field]} {
                    error "$file:$row: \"$field\" in column $column is not a finite number"
                }
            }
        }
        set vgs [lindex $fields $gsColumn]
        set vds [lindex $fields $dsColumn]
        if {[dict exists $gsIndex $vgs]} {
            set ig [dict get $gsIndex $vgs]
        } else {
            set ig [AxisIndex $vgsAxis $vgs]
        }
        if {[dict exists $dsIndex $vds]} {
            set id [dict get $dsIndex $vds]
        } else {
            set id [AxisIndex $vdsAxis $vds]
        }
        if {$ig < 0 || $id < 0} {
            error "$file:$row: vgs $vgs vds $vds is not a grid point"
        }
        set flat [expr {$id * $ngs + $ig}]
        if {[lindex $store $flat] ne {}} {
            error "$file:$row: vgs $vgs vds $vds is given twice"
        }
        lset store $flat $fields
        incr points
    }

    # demand the full grid
    if {$points != $ngs * $nds} {
        set flat [lsearch -exact $store {}]
        set ig [expr {$flat % $ngs}]
        set id [expr {$flat / $ngs}]
        error "$file: short table, $points of [expr {$ngs * $nds}] points, first missing at vgs [lindex $vgsAxis $ig] vds [lindex $vdsAxis $id]"
    }

    set values($handle,$isb,$il) $store
    set values($handle,w,$isb,$il) [expr {double([dict get $header w])}]
    return $columns
}

# Load the tables of one device
proc gmid::load_device {folder device} {
    variable tables
    variable values
    variable count

    set handle lut[incr count]
    set grid [ReadGrid [file join $folder $device.grid] $device]
    set tables($handle) [dict create folder $folder device $device grid $grid columns {}]

    set columns {}
    if {[catch {
        set isb 0
        foreach vsb [dict get $grid vsb] {
            set il 0
            foreach l [dict get $grid l] {
                set file [file join $folder [table_name $device $vsb $l]]
                set found [ReadTable $handle $file $device $isb $il]
                if {$columns eq {}} {
                    set columns $found
                } elseif {$found ne $columns} {
                    error "$file: columns \"$found\" differ from \"$columns\""
                }
                incr il
            }
            incr isb
        }
    } message options]} {
        drop $handle
        return -options $options $message
    }
    dict set tables($handle) columns $columns
    set index 0
    foreach column $columns {
        dict set tables($handle) index $column $index
        incr index
    }
    return $handle
}

# Drop a loaded device
proc gmid::drop {handle} {
    variable tables
    variable values
    array unset values $handle,*
    unset -nocomplain tables($handle)
}

# Describe a loaded device
proc gmid::describe {handle} {
    variable tables
    if {![info exists tables($handle)]} {
        error "unknown table handle \"$handle\""
    }
    set table $tables($handle)
    set grid [dict get $table grid]
    set result [dict create folder [dict get $table folder] device [dict get $table device] \
        columns [dict get $table columns]]
    foreach axis {l vsb vgs vds} {
        dict set result $axis [dict get $grid $axis]
    }
    return $result
}

# Weigh the neighbours of a value on an axis
proc gmid::Weights {axis value name} {
    if {![string is double -strict $value]} {
        error "$name \"$value\" is not a number"
    }
    set first [lindex $axis 0]
    set last [lindex $axis end]
    set tolerance [expr {1e-9 * max(1.0, abs($first), abs($last))}]
    if {$value < $first - $tolerance || $value > $last + $tolerance} {
        error "$name $value is outside the table range $first .. $last"
    }
    set index [AxisIndex $axis $value]
    if {$index >= 0} {
        return [list $index 1.0]
    }
    set index 0
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        if {$value > $low && $value < $high} {
            set fraction [expr {double($value - $low) / ($high - $low)}]
            return [list $index [expr {1.0 - $fraction}] [expr {$index + 1}] $fraction]
        }
        incr index
    }
    error "$name $value could not be placed on the axis"
}

# Value of a quantity at one grid point
proc gmid::Corner {handle quantity isb il flat} {
    variable values
    variable tables
    set row [lindex $values($handle,$isb,$il) $flat]
    set index [dict get $tables($handle) index]
    switch -- $quantity {
        gm/id {
            set id [lindex $row [dict get $index id]]
            if {$id <= 0} {
                error "gm/id is undefined where id <= 0 ([PointName $handle $isb $il $flat])"
            }
            return [expr {[lindex $row [dict get $index gm]] / double($id)}]
        }
        id/w {
            return [expr {[lindex $row [dict get $index id]] / $values($handle,w,$isb,$il)}]
        }
        default {
            return [expr {double([lindex $row [dict get $index $quantity]])}]
        }
    }
}

# Name one grid point
proc gmid::PointName {handle isb il flat} {
    variable tables
    set grid [dict get $tables($handle) grid]
    set ngs [llength [dict get $grid vgs]]
    return "l [lindex [dict get $grid l] $il] vsb [lindex [dict get $grid vsb] $isb]\
        vgs [lindex [dict get $grid vgs] [expr {$flat % $ngs}]]\
        vds [lindex [dict get $grid vds] [expr {$flat / $ngs}]]"
}

# Check a quantity name
proc gmid::CheckQuantity {handle quantity} {
    variable tables
    if {![info exists tables($handle)]} {
        error "unknown table handle \"$handle\""
    }
    set known [concat [dict get $tables($handle) columns] gm/id id/w]
    if {$quantity ni $known || $quantity in {vgs vds}} {
        error "unknown quantity \"$quantity\", expected one of [lsearch -all -inline -not -regexp $known {^vgs$|^vds$}]"
    }
}

# Interpolate a quantity at (l, vsb, vgs, vds)
proc gmid::lookup {handle quantity l vsb vgs vds} {
    variable tables
    CheckQuantity $handle $quantity
    set grid [dict get $tables($handle) grid]
    set ngs [llength [dict get $grid vgs]]

    set lWeights [Weights [dict get $grid l] $l l]
    set sbWeights [Weights [dict get $grid vsb] $vsb vsb]
    set gsWeights [Weights [dict get $grid vgs] $vgs vgs]
    set dsWeights [Weights [dict get $grid vds] $vds vds]

    set sum 0.0
    foreach {il wl} $lWeights {
        foreach {isb wsb} $sbWeights {
            foreach {id wds} $dsWeights {
                foreach {ig wgs} $gsWeights {
                    set value [Corner $handle $quantity $isb $il [expr {$id * $ngs + $ig}]]
                    set sum [expr {$sum + $wl * $wsb * $wds * $wgs * $value}]
                }
            }
        }
    }
    return $sum
}

# Solve for the vgs of a stated gm/id
proc gmid::vgs_for_gmid {handle gmid l vsb vds} {
    variable tables
    CheckQuantity $handle gm/id
    if {![string is double -strict $gmid] || $gmid <= 0} {
        error "gm/id \"$gmid\" must be a positive number"
    }
    set grid [dict get $tables($handle) grid]
    set vgsAxis [dict get $grid vgs]
    set ngs [llength $vgsAxis]
    set lWeights [Weights [dict get $grid l] $l l]
    set sbWeights [Weights [dict get $grid vsb] $vsb vsb]
    set dsWeights [Weights [dict get $grid vds] $vds vds]

    # gm/id along the vgs axis
    set curve {}
    for {set ig 0} {$ig < $ngs} {incr ig} {
        set sum 0.0
        if {[catch {
            foreach {il wl} $lWeights {
                foreach {isb wsb} $sbWeights {
                    foreach {id wds} $dsWeights {
                        set value [Corner $handle gm/id $isb $il [expr {$id * $ngs + $ig}]]
                        set sum [expr {$sum + $wl * $wsb * $wds * $value}]
                    }
                }
            }
        }]} {
            set sum {}
        }
        lappend curve $sum
    }
    set defined [lsearch -all -inline -not -exact $curve {}]
    if {[llength $defined] == 0} {
        error "gm/id is undefined along vgs at l $l vsb $vsb vds $vds"
    }
    set low [tcl::mathfunc::min {*}$defined]
    set high [tcl::mathfunc::max {*}$defined]
    if {$gmid < $low || $gmid > $high} {
        error "gm/id $gmid is outside the table range [format %.4g $low] .. [format %.4g $high] at l $l vsb $vsb vds $vds"
    }

    # Search down from the top of the vgs axis, because gm/id can droop again
    # at the very bottom of weak inversion and the upper crossing is the one wanted.
    for {set ig [expr {$ngs - 2}]} {$ig >= 0} {incr ig -1} {
        set g0 [lindex $curve $ig]
        set g1 [lindex $curve [expr {$ig + 1}]]
        if {$g0 eq {} || $g1 eq {}} {
            continue
        }
        if {$gmid >= min($g0, $g1) && $gmid <= max($g0, $g1)} {
            set v0 [lindex $vgsAxis $ig]
            set v1 [lindex $vgsAxis [expr {$ig + 1}]]
            if {$g1 == $g0} {
                return [expr {double($v1)}]
            }
            return [expr {$v0 + ($gmid - $g0) / ($g1 - $g0) * ($v1 - $v0)}]
        }
    }
    error "gm/id $gmid could not be bracketed at l $l vsb $vsb vds $vds"
}
