# gm/Id lookup and sizing tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass skip error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases gmid]
source [file join [file dirname $here] gmid size.tcl]

set good [gmid::load_device [file join $cases good] nmos]
set long [gmid::load_device [file join $cases paired long] nmos]

# Compare numbers to a relative tolerance
proc near {value expected {tolerance 1e-12}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-300)}
}

proc lerp {low high fraction} {
    expr {$low + $fraction * ($high - $low)}
}

# Load errors
proc loadError {folder} {
    set status [catch {gmid::load_device [file join $::cases $folder] nmos} message]
    if {!$status} {
        return "loaded without error"
    }
    return $message
}

# table points

test point-1 {a table point returns the table value exactly} -body {
    list [expr {[gmid::lookup $good id 0.13 0 0.4 0.3] == 4e-6}] \
        [expr {[gmid::lookup $good gm 0.987 0.5 0.8 0.6] == 2.75e-5}] \
        [expr {[gmid::lookup $good gds 0.987 0 0.2 0.6] == 5e-9}] \
        [expr {[gmid::lookup $good cgg 0.13 0.5 0.6 0.3] == 1.3e-15}]
} -result {1 1 1 1}

test point-2 {gm/id and id/w at a table point} -body {
    list [expr {[gmid::lookup $good gm/id 0.13 0 0.6 0.6] == 2.4e-4 / 2.4e-5}] \
        [expr {[gmid::lookup $good id/w 0.987 0.5 0.4 0.3] == 4e-7 / 2.0}]
} -result {1 1}

# interpolation

test between-1 {a point between vgs lines lies between its neighbours} -body {
    set low [gmid::lookup $good id 0.13 0 0.4 0.3]
    set high [gmid::lookup $good id 0.13 0 0.6 0.3]
    set value [gmid::lookup $good id 0.13 0 0.45 0.3]
    list [expr {$value > $low && $value < $high}] [near $value [lerp 4e-6 2e-5 0.25]]
} -result {1 1}

test between-2 {a point between lines on every axis is the multilinear interpolation} -body {
    # l 0.34425 is a quarter, vsb 0.1 a fifth, vgs 0.45 a quarter and vds 0.45 half of a step
    set tl 0.25
    set tsb 0.2
    set tgs 0.25
    set tds 0.5
    # id at vgs 0.4 and 0.6, vds 0.3 and 0.6 for each (vsb, l)
    set corners {
        {0 0.13} {4e-6 2e-5 4.8e-6 2.4e-5}
        {0 0.987} {8e-7 4e-6 8.8e-7 4.4e-6}
        {0.5 0.13} {2e-6 1e-5 2.4e-6 1.2e-5}
        {0.5 0.987} {4e-7 2e-6 4.4e-7 2.2e-6}
    }
    foreach {key ids} $corners {
        lassign $ids a b c d
        set plane($key) [lerp [lerp $a $b $tgs] [lerp $c $d $tgs] $tds]
    }
    set expected [lerp \
        [lerp $plane(0\ 0.13) $plane(0\ 0.987) $tl] \
        [lerp $plane(0.5\ 0.13) $plane(0.5\ 0.987) $tl] $tsb]
    set value [gmid::lookup $good id 0.34425 0.1 0.45 0.45]
    set lowest 4e-7
    set highest 2.4e-5
    list [near $value $expected] [expr {$value > $lowest && $value < $highest}]
} -result {1 1}

test between-3 {gm/id interpolates linearly between table points} -body {
    near [gmid::lookup $good gm/id 0.987 0 0.5 0.3] [lerp 22 12 0.5] 1e-9
} -result 1

test between-4 {whole numbers on the axis and in the query interpolate as reals} -body {
    # gm/id at vgs 0.2, vds 0.3 is 24 at l 1 and 25 at l 4
    near [gmid::lookup $long gm/id 2 0 0.2 0.3] [expr {24 + 1 / 3.0}] 1e-9
} -result 1

test range-1 {a point outside the table is an error} -body {
    gmid::lookup $good id 1.5 0 0.4 0.3
} -returnCodes error -result {l 1.5 is outside the table range 0.13 .. 0.987}

test range-2 {an unknown quantity is an error} -body {
    gmid::lookup $good gain 0.13 0 0.4 0.3
} -returnCodes error -match glob -result {unknown quantity "gain"*}

# gm/Id search

test search-1 {the vgs of a gm/id between two vgs lines} -body {
    near [gmid::vgs_for_gmid $good 15 0.13 0 0.3] 0.5 1e-9
} -result 1

test search-2 {the vgs of a gm/id between vds lines and at the long table} -body {
    list [near [gmid::vgs_for_gmid $good 15 0.13 0 0.45] 0.5 1e-9] \
        [near [gmid::vgs_for_gmid $good 17 0.987 0 0.6] 0.5 1e-9] \
        [near [gmid::vgs_for_gmid $good 22 0.987 0 0.3] 0.4 1e-9]
} -result {1 1 1}

test search-3 {the found vgs gives back the stated gm/id} -body {
    set vgs [gmid::vgs_for_gmid $good 13.7 0.5 0.3 0.4]
    near [gmid::lookup $good gm/id 0.5 0.3 $vgs 0.4] 13.7 1e-9
} -result 1

test search-4 {a gm/id above the table is an error} -body {
    gmid::vgs_for_gmid $good 30 0.13 0 0.3
} -returnCodes error -match glob -result {gm/id 30 is outside the table range 5 .. 25 *}

test search-5 {a gm/id below the table is an error} -body {
    gmid::vgs_for_gmid $good 3 0.13 0 0.3
} -returnCodes error -match glob -result {gm/id 3 is outside the table range*}

# broken tables

test broken-1 {a word in place of a number names the file and the value} -body {
    loadError word
} -match glob -result "*word/nmos_vsb0_l0.13.tbl:5: \"abc\" in column gm is not a finite number"

test broken-2 {a value that is not finite names the file} -body {
    loadError nan
} -match glob -result "*nan/nmos_vsb0_l0.13.tbl:10: \"nan\" in column gds is not a finite number"

test broken-3 {a short row names the file and the line} -body {
    loadError short
} -match glob -result "*short/nmos_vsb0_l0.13.tbl:8: 5 values, expected 6"

test broken-4 {a missing grid point names the file} -body {
    loadError hole
} -match glob -result "*hole/nmos_vsb0_l0.13.tbl: short table, 7 of 8 points, first missing at vgs 0.6 vds 0.6"

test broken-5 {a missing table is named} -body {
    loadError missing
} -match glob -result "missing table *missing/nmos_vsb0_l0.987.tbl"

test broken-6 {a missing grid file is named} -body {
    gmid::load_device [file join $cases good] pmos
} -returnCodes error -match glob -result "missing grid file *good/pmos.grid"

# design files

test design-1 {SPICE suffixes} -body {
    lmap text {10u 500n 4u 500m 2.5p 1meg 0.25 1e-6 2e3n} {expr {[gmid::spice_value $text]}}
} -result {1e-5 5e-7 4e-6 0.5 2.5e-12 1000000.0 0.25 1e-6 2e-6}

test design-2 {an unknown suffix is an error} -body {
    gmid::spice_value 10x
} -returnCodes error -result {"10x" is not a number}

test design-3 {a design call becomes one record} -body {
    set devices [gmid::design_script {
        device krevo_bank {MS0 MS1} nmos -gmid 8 -id 10u -l 5u -vds 0.25 -vsb 0
    } inline]
    set record [lindex $devices 0]
    list [llength $devices] [dict get $record cell] [dict get $record instances] \
        [near [dict get $record l] 5.0] [near [dict get $record id] 1e-5]
} -result {1 krevo_bank {MS0 MS1} 1 1}

test design-4 {a design error names the line} -body {
    gmid::design_script "# sizing\ndevice c M1 nmos -gmid 8 -id 1u -l 1u -vds 0.3\ndevice c M2 nmos -gmid 8 -l 1u -vds 0.3\n" inline
} -returnCodes error -result {inline:3: c M2: option -id is missing}

test design-5 {an instance listed twice is an error} -body {
    gmid::design_script "device c M1 nmos -gmid 8 -id 1u -l 1u -vds 0.3\ndevice c {M2 M1} pmos -gmid 8 -id 1u -l 1u -vds 0.3\n" inline
} -returnCodes error -result {inline:2: c M1 is listed twice}

test design-6 {an unknown type is an error} -body {
    gmid::design_script "device c M1 npn -gmid 8 -id 1u -l 1u -vds 0.3" inline
} -returnCodes error -result {inline:1: type "npn" must be nmos or pmos}

test design-7 {a length without a suffix is rejected} -body {
    gmid::design_script "device c M1 nmos -gmid 8 -id 1u -l 4 -vds 0.3" inline
} -returnCodes error -result {inline:1: c M1: -l 4 is longer than 1 mm, a suffix such as 4u is missing}

# sizing

set tables [file join $cases good]
set paired [file join $cases paired]

test size-1 {W is id over id/W, rounded to 0.05 um} -body {
    set devices [gmid::design_script "device c M1 nmos -gmid 17 -id 2u -l 0.987u -vds 0.3" inline]
    set size [dict get [gmid::size_devices $devices $tables {}] c M1]
    # id/W at vgs 0.5 is the mean of 8e-7 and 4e-6 over w 2
    set density [expr {(8e-7 + 4e-6) / 2 / 2}]
    list [near [dict get $size vgs] 0.5 1e-9] [near [dict get $size idw] $density 1e-9] \
        [dict get $size w] [dict get $size tables]
} -result {1 1 1.65 specified}

test size-2 {W never falls below 0.15 um} -body {
    set devices [gmid::design_script "device c M1 nmos -gmid 6 -id 10n -l 0.13u -vds 0.3" inline]
    dict get [gmid::size_devices $devices $tables {}] c M1 w
} -result 0.15

test size-3 {a device longer than the specified tables is read from the long set} -body {
    set devices [gmid::design_script "device c M1 nmos -gmid 21 -id 1u -l 2u -vds 0.3" inline]
    set size [dict get [gmid::size_devices $devices $paired {}] c M1]
    set vgs [gmid::vgs_for_gmid $long 21 2 0 0.3]
    set density [gmid::lookup $long id/w 2 0 $vgs 0.3]
    set width [expr {max(0.15, round(1e-6 / $density / 0.05) * 0.05)}]
    list [near [dict get $size vgs] $vgs] [near [dict get $size idw] $density] \
        [near [dict get $size w] $width 1e-9] [dict get $size l] [dict get $size tables]
} -result {1 1 1 2.0 long}

test size-4 {a device at the top of the specified tables stays there} -body {
    set devices [gmid::design_script "device c M1 nmos -gmid 17 -id 1u -l 0.987u -vds 0.3" inline]
    dict get [gmid::size_devices $devices $paired] c M1 tables
} -output "*c *M1 *nmos*" -match glob -result specified

test size-5 {instances that share a call share the size} -body {
    set devices [gmid::design_script "device c {MA MB} nmos -gmid 12 -id 3u -l 0.5u -vds 0.3 -vsb 0.2" inline]
    set result [gmid::size_devices $devices $tables {}]
    expr {[dict get $result c MA w] == [dict get $result c MB w] && [dict get $result c MA w] >= 0.15}
} -result 1

test size-6 {a device shorter than the tables is an error} -body {
    set devices [gmid::design_script "device c M1 nmos -gmid 12 -id 3u -l 0.1u -vds 0.3" inline]
    gmid::size_devices $devices $tables {}
} -returnCodes error -result {c M1: l 0.1 um is shorter than the shortest table (0.13 um)}

test size-7 {a long device without a long-channel set is an error} -body {
    set devices [gmid::design_script "device c M1 nmos -gmid 17 -id 1u -l 2u -vds 0.3" inline]
    gmid::size_devices $devices $tables {}
} -returnCodes error -match glob \
    -result {c M1: l 2 um is longer than the specified tables (0.987 um) and there is no long-channel grid *good/long/nmos.grid}

test size-8 {a length between the two sets is an error} -body {
    set devices [gmid::design_script "device c M1 nmos -gmid 17 -id 1u -l 0.995u -vds 0.3" inline]
    gmid::size_devices $devices $paired {}
} -returnCodes error -result {c M1: l 0.995 um is outside both table sets (0.13 .. 0.987 um and 1 .. 4 um)}

test size-9 {a length past the long set is an error} -body {
    set devices [gmid::design_script "device c M1 nmos -gmid 17 -id 1u -l 4.5u -vds 0.3" inline]
    gmid::size_devices $devices $paired {}
} -returnCodes error -result {c M1: l 4.5 um is outside both table sets (0.13 .. 0.987 um and 1 .. 4 um)}

# drain step

test step-1 {the drain step at a table point} -body {
    # gm/Id 20 sits on vgs 0.4 at l 1, and vds 0.54 is 0.8 of the way to the 10% higher row
    set devices [gmid::design_script "device c M1 nmos -gmid 20 -id 1u -l 1u -vds 0.3" inline]
    set size [dict get [gmid::size_devices $devices $paired {}] c M1]
    list [near [dict get $size vgs] 0.4 1e-9] [near [dict get $size step] 0.08 1e-9]
} -result {1 1}

test step-2 {the drain step between lengths is the ratio of interpolated currents} -body {
    set devices [gmid::design_script "device c M1 nmos -gmid 18 -id 1u -l 2.5u -vds 0.3 -vsb 0.5" inline]
    set size [dict get [gmid::size_devices $devices $paired {}] c M1]
    set vgs [dict get $size vgs]
    set expected [expr {[gmid::lookup $long id 2.5 0.5 $vgs 0.54] / [gmid::lookup $long id 2.5 0.5 $vgs 0.3] - 1}]
    list [near [dict get $size step] $expected 1e-9] [expr {[dict get $size step] > 0.04 && [dict get $size step] < 0.08}]
} -result {1 1}

test step-3 {a drain step past the top of the tables is an error} -body {
    set devices [gmid::design_script "device c M1 nmos -gmid 18 -id 1u -l 2u -vds 0.4" inline]
    gmid::size_devices $devices $paired {}
} -returnCodes error -result {c M1: the drain step to vds 0.64 V is past the top of the tables (0.6 V)}

test step-4 {the report names the drain step and the table set} -body {
    set devices [gmid::design_script "device c M1 nmos -gmid 20 -id 1u -l 1u -vds 0.3" inline]
    set result [gmid::size_devices $devices $paired {}]
    set file [makeFile {} report.txt]
    gmid::write_report $file $result
    set channel [open $file r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [string match "# dId is *0.24 V drain step*" [lindex $lines 0]] \
        [regexp {^c\s+M1\s+nmos\s.*\s8\.00\s+long$} [lindex $lines end]]
} -result {1 1}

# scaled copies

test scaled-1 {a scaled copy takes the base W times the count on the 5 nm grid, and its L} -body {
    set devices [gmid::design_script "device c M1 nmos -gmid 21 -id 4u -l 2u -vds 0.3\nscaled c M2 nmos -of M1 -count 0.25 -id 1u -vds 0.3" inline]
    set result [gmid::size_devices $devices $paired {}]
    set base [dict get $result c M1 w]
    set copy [dict get $result c M2]
    list [near [dict get $copy w] [expr {round($base * 0.25 / 0.005) * 0.005}] 1e-9] \
        [dict get $copy l] [dict get $copy tables]
} -result {1 2.0 long}

test scaled-2 {a copy is read at its own density: the tables give its id/W at its vgs} -body {
    set devices [gmid::design_script "device c M1 nmos -gmid 21 -id 4u -l 2u -vds 0.3\nscaled c M2 nmos -of M1 -count 2 -id 3u -vds 0.3" inline]
    set copy [dict get [gmid::size_devices $devices $paired {}] c M2]
    set density [gmid::lookup $long id/w 2 0 [dict get $copy vgs] 0.3]
    list [near $density [expr {3e-6 / [dict get $copy w]}] 1e-9] [near [dict get $copy idw] $density 1e-9]
} -result {1 1}

test scaled-3 {a copy in another cell names the cell and the instance} -body {
    set devices [gmid::design_script "device a M1 nmos -gmid 21 -id 4u -l 2u -vds 0.3\nscaled b M9 nmos -of {a M1} -count 0.5 -id 2u -vds 0.3" inline]
    set result [gmid::size_devices $devices $paired {}]
    near [dict get $result b M9 w] [expr {[dict get $result a M1 w] * 0.5}] 1e-9
} -result 1

test scaled-4 {a copy of a device not sized earlier is an error} -body {
    gmid::design_script "scaled c M2 nmos -of M1 -count 2 -id 8u -vds 0.3" inline
} -returnCodes error -result {inline:1: c M2: -of names no device sized earlier (c M1)}

test scaled-5 {a copy of the other type is an error} -body {
    gmid::design_script "device c M1 nmos -gmid 21 -id 4u -l 2u -vds 0.3\nscaled c M2 pmos -of M1 -count 2 -id 8u -vds 0.3" inline
} -returnCodes error -result {inline:2: c M2: c M1 is nmos, not pmos}

# summary
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
puts "gmid.test: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
