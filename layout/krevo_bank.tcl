# Krevo output bank layout

set cell krevo_bank
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Mirror rows: each device is two drain-centred finger pairs. The half
# order fills one row and its reverse a second row across the drain tracks,
# so that every device shares one centroid, and each row has a dummy at
# each end.
set nmos_half {MNQ0 MNB0 MS0 MNB1 MS1 MST MS2 MNB2 MS3 MNB3 MNQ1}
set nmos_drain {MNQ0 nq MNQ1 nq MNB0 na MNB1 na MNB2 na MNB3 na MS0 s0 MS1 s1 MS2 s2 MS3 s3 MST st}
set pmos_half {MP0 MPQ0 MP1 MPQ1 MP0 MPQ0 MP1 MPQ1 MP0 MPQ0 MP1 MPQ1}
set pmos_drain {MP0 p0 MP1 p1 MPQ0 pq MPQ1 pq}

# Cascode and switch islands: name, devices on one diffusion, source, drain, gate
set nmos_islands {
    MCT   {MCT}                 st  itest  vct
    MC0   {MC0}                 s0  isink0 vcn
    MC1   {MC1}                 s1  isink1 vcn
    MC2   {MC2}                 s2  isink2 vcn
    MC3   {MC3}                 s3  isink3 vcn
    MNC   {MNC0 MNC1 MNC2 MNC3} na  vbn    vcn
    MNQC  {MNQC0 MNQC1}         nq  vbp    vcn
    MTGN  {MTGN}                vct vcn    ten
    MTOFF {MTOFF}               vss vct    ten_b
    MK1   {MK1}                 vss vbn    pd
}
set pmos_islands {
    MPC0 {MPC0} p0  isource0 vcp
    MPQC {MPQC} pq  vbp      vcp
    MPC1 {MPC1} p1  isource1 vcp
    MTGP {MTGP} vcn vct      ten_b
    MK2  {MK2}  vdd vbp      pd_b
    MU   {MU}   vdd sbt      pdd
    ML0  {ML0}  sbt s0       pd_b
    ML1  {ML1}  sbt s1       pd_b
    ML2  {ML2}  sbt s2       pd_b
    ML3  {ML3}  sbt s3       pd_b
    MLT  {MLT}  sbt st       pd_b
}

# Risers between the NMOS cascodes and the well, one for each pin, one that
# joins vct, and one for each cascode source that the standby pull-ups reach.
# NMOS tracks run right to their risers and PMOS tracks left to theirs, so
# the nets that only the NMOS side uses come first, and the sources, whose
# PMOS tracks run left past no NMOS track, come last.
set risers {isink0 isink1 isink2 isink3 itest vbn vbp vcn vct ten ten_b pd pd_b vcp isource0 isource1 pdd s0 s1 s2 s3 st}
set sources {s0 s1 s2 s3 st}

# Check that the two rows of a mirror draw every finger of each device
proc pair_check {sizes half} {
    foreach device [lsort -unique $half] {
        set drawn [expr {4 * [llength [lsearch -all $half $device]]}]
        if {[dict get $sizes $device ng] != $drawn} {
            error "pair_check: $device has ng=[dict get $sizes $device ng], but the rows draw $drawn fingers of it"
        }
    }
}

# Draw the first or second part of a mirror, the half order or its
# reverse, as a row, and take each drain to its track. Returns the row, with
# the drains' spans and the span of its live gates.
proc pair_row {kind side edge x0 sizes half drains tracks tie part} {
    set sign [expr {$side eq "down" ? -1 : 1}]
    set order [concat $half [lreverse $half]]
    set gates [list $tie]
    set ends [list $tie $tie]
    foreach device $order {
        lappend gates bus bus
        lappend ends [expr {[track $tracks [dict get $drains $device]] - $sign * 0.15}] $tie
    }
    lappend gates $tie
    lappend ends $tie

    # Keep the part's devices between the two dummies
    set count [llength $half]
    set from [expr {$part eq "first" ? 0 : $count}]
    set order [lrange $order $from [expr {$from + $count - 1}]]
    set gates [concat [list $tie] [lrepeat [expr {2 * $count}] bus] [list $tie]]
    set ends [concat [lrange $ends 0 1] [lrange $ends [expr {2 + 2 * $from}] [expr {1 + 2 * ($from + $count)}]] [list $tie]]

    lassign [unit $sizes [lsort -unique $order]] length width
    set row [fingers $kind $side $edge $x0 $length $width $gates $ends]

    set spans [dict create]
    foreach device $order index [range 0 [llength $order]] {
        set net [dict get $drains $device]
        set x [lindex [dict get $row regions] [expr {2 * $index + 2}]]
        via1 $x [track $tracks $net]
        span_add spans $net $x
    }
    set live [lrange [dict get $row gates] 1 end-1]
    foreach x $live {
        via1 $x [dict get $row bus]
    }
    m2_line [lindex $live 0] [lindex $live end] [dict get $row bus]
    dict set row spans $spans
    dict set row live [list [lindex $live 0] [lindex $live end]]
    return $row
}

# Draw a row of cascode and switch islands from x. Cascode sources are
# collected on the gate side and dropped on Metal3 to the mirror tracks;
# drains and switch terminals go to the far tracks, or to the rail {net y}.
# Returns the row's end, the far tracks' and mirror tracks' spans, and the
# gate vias of the gate net that the cascodes share.
proc island_row {kind side edge x sizes islands shared far mirror stack rail} {
    set sign [expr {$side eq "down" ? -1 : 1}]
    lassign $rail rail_net rail_y
    set uses [dict create]
    set drops [dict create]
    set common {}
    foreach {name devices source drain gate} $islands {
        lassign [unit $sizes $devices] length width count
        if {$count > 1} {
            set ends {}
            foreach k [range 0 [expr {$count + 1}]] {
                if {$k % 2 == 0} {
                    lappend ends [expr {$stack + $sign * 0.15}]
                } else {
                    lappend ends [expr {[track $far $drain] - $sign * 0.15}]
                }
            }
            set island [fingers $kind $side $edge $x $length $width [lrepeat $count bus] $ends]
            set regions [dict get $island regions]

            # Collect the sources and drop them between two of their vias
            set sources {}
            foreach k [range 0 [llength $regions] 2] {
                lappend sources [lindex $regions $k]
                via1 [lindex $regions $k] $stack
            }
            m2_line [lindex $sources 0] [lindex $sources end] $stack
            set middle [expr {[llength $sources] / 2}]
            set drop [expr {([lindex $sources [expr {$middle - 1}]] + [lindex $sources $middle]) / 2.0}]
            jumper $drop $stack [track $mirror $source]
            span_add drops $source $drop

            # Take the drains out
            foreach k [range 1 [llength $regions] 2] {
                via1 [lindex $regions $k] [track $far $drain]
                span_add uses $drain [lindex $regions $k]
            }
        } else {
            # A single finger takes both terminals to the far side
            set ends {}
            foreach net [list $source $drain] {
                if {$net eq $rail_net} {
                    lappend ends $rail_y
                } else {
                    lappend ends [expr {[track $far $net] - $sign * 0.15}]
                }
            }
            set island [fingers $kind $side $edge $x $length $width {bus} $ends]
            foreach net [list $source $drain] region [dict get $island regions] {
                if {$net ne $rail_net} {
                    via1 $region [track $far $net]
                    span_add uses $net $region
                }
            }
        }

        # Wire the gates
        set bus [dict get $island bus]
        set xs [dict get $island gates]
        foreach g $xs {
            via1 $g $bus
        }
        if {$gate eq $shared} {
            lappend common {*}$xs
        } elseif {$count > 1} {
            m2_line [lindex $xs 0] [lindex $xs end] $bus
            set middle [expr {[llength $xs] / 2}]
            set lift [expr {([lindex $xs [expr {$middle - 1}]] + [lindex $xs $middle]) / 2.0}]
            jumper $lift $bus [track $far $gate]
            span_add uses $gate $lift
        } else {
            set lift [m2_stub [lindex $xs 0] $bus]
            jumper $lift $bus [track $far $gate]
            span_add uses $gate $lift
        }
        set x [expr {[dict get $island right] + 1.5}]
    }
    return [dict create end [expr {$x - 1.5}] uses $uses drops $drops common $common bus $bus]
}

# Join two span dicts
proc spans_merge {first second} {
    dict for {net span} $second {
        foreach x $span {
            span_add first $net $x
        }
    }
    return $first
}

# Take the sizes from the schematic's netlist
set root [file dirname [file dirname [file normalize [info script]]]]
set sizes [device_sizes [file join $root build xschem $cell.spice]]
set width_n [lindex [unit $sizes [lsort -unique $nmos_half]] 1]
set width_p [lindex [unit $sizes [lsort -unique $pmos_half]] 1]
set tallest 0
foreach {name devices source drain gate} [concat $nmos_islands $pmos_islands] {
    set tallest [expr {max($tallest, [lindex [unit $sizes $devices] 1])}]
}

# Stack the rows from the bottom edge. The NMOS mirror gate pads sit 0.27 um
# above the wide vss rail, the second mirror row mirrors the first across
# the drain tracks, and the stack of source vias sits 1.2 um over its rail.
set y(vss_rail) {0 1.0}
set y(mirror_n) 1.9
set y(tracks_n) [tracks [expr {$y(mirror_n) + $width_n + 0.6}] {s0 s1 s2 s3 st na nq}]
set y(mirror_nb) [expr {[last_track $y(tracks_n)] + 0.6 + $width_n}]
set y(vss_mid) [list [expr {$y(mirror_nb) + 0.9}] [expr {$y(mirror_nb) + 1.9}]]
set y(stack_n) [expr {[lindex $y(vss_mid) 1] + 1.2}]
set y(cascode_n) [expr {$y(stack_n) + 1.55}]
set y(tracks_c) [tracks [expr {$y(cascode_n) + $tallest + 0.6}] {isink0 isink1 isink2 isink3 itest vbn vbp vcn vct ten ten_b pd}]
set y(tie_rail) [list [expr {[last_track $y(tracks_c)] + 0.44}] [expr {[last_track $y(tracks_c)] + 1.44}]]

# The PMOS block mirrors that stack downwards from its upper vdd rail. Its
# tracks keep their place against the NMOS cascode tracks, since the risers'
# order relies on it.
set y(well) [expr {$y(stack_n) - 0.46}]
set y(vdd_low) [list [expr {$y(well) + 0.3}] [expr {$y(well) + 1.3}]]
set y(tracks_o) [tracks [expr {[lindex $y(vdd_low) 1] + 0.5}] {isource0 isource1 vbp vcn vct ten_b pd_b pdd sbt s0 s1 s2 s3 st}]
set y(cascode_p) [expr {[last_track $y(tracks_o)] + 0.65 + $tallest}]
set y(stack_p) [expr {$y(cascode_p) + 1.55}]
set y(vdd_mid) [list [expr {$y(stack_p) + 0.6}] [expr {$y(stack_p) + 1.45}]]
set y(mirror_pb) [expr {[lindex $y(vdd_mid) 1] + 0.855}]
set y(tracks_p) [tracks [expr {$y(mirror_pb) + $width_p + 0.6}] {p0 p1 pq}]
set y(mirror_p) [expr {[last_track $y(tracks_p)] + 0.6 + $width_p}]
set y(vdd_high) [list [expr {$y(mirror_p) + 0.855}] [expr {$y(mirror_p) + 1.705}]]
set top [snap [expr {[lindex $y(vdd_high) 1] + 0.35}]]

puts "layout: drawing $cell"
load $cell

# NMOS mirror rows over the substrate ties along the bottom edge and under
# a tie row of their own. The upper row is one region along, so that no
# drain strip of one row meets a drain strip of the other.
pair_check $sizes $nmos_half
set tie [expr {[lindex $y(vss_rail) 1] - 0.05}]
set row_n [pair_row n down $y(mirror_n) 2.0 $sizes $nmos_half $nmos_drain $y(tracks_n) $tie first]
set shift_n [expr {[lindex [dict get $row_n regions] 1] - [lindex [dict get $row_n regions] 0]}]
set tie [expr {[lindex $y(vss_mid) 0] + 0.05}]
set row_nb [pair_row n up $y(mirror_nb) [expr {2.0 + $shift_n}] $sizes $nmos_half $nmos_drain $y(tracks_n) $tie second]
set row_end [expr {[dict get $row_nb right] + 0.81}]
ptap_row 0 $row_end {*}$y(vss_rail)
ptap_row 0 $row_end {*}$y(vss_mid)
puts "layout: NMOS mirror rows of [llength [dict get $row_n gates]] fingers, [format %.2f [row_length $row_n]] um"

# NMOS cascodes and switches
set tie [expr {[lindex $y(tie_rail) 0] + 0.05}]
set row_c [island_row n down $y(cascode_n) 3.0 $sizes $nmos_islands vcn $y(tracks_c) $y(tracks_n) $y(stack_n) [list vss $tie]]
set nmos_spans [spans_merge [spans_merge [dict get $row_n spans] [dict get $row_nb spans]] [dict get $row_c drops]]
set upper [dict get $row_c uses]

# Join the vcn gates and lift them in the first gap between two islands
set common [dict get $row_c common]
set bus_c [dict get $row_c bus]
m2_line [lindex $common 0] [lindex $common end] $bus_c
set gap 0
foreach a [lrange $common 0 end-1] b [lrange $common 1 end] {
    if {$b - $a > $gap + 0.01} {
        set gap [expr {$b - $a}]
        set lift [expr {($a + $b) / 2.0}]
    }
}
jumper $lift $bus_c [track $y(tracks_c) vcn]
span_add upper vcn $lift

# Tie the cascode row above its tracks, and join that rail to the bottom one
set cascode_end [dict get $row_c end]
ptap_row 0 $cascode_end {*}$y(tie_rail)
m1_box 0 0 1.0 [lindex $y(tie_rail) 1]
puts "layout: NMOS cascode row ends at [format %.2f $cascode_end] um"

# Place the risers 1 um apart, clear of the cascodes and the well
set riser_x [dict create]
foreach net $risers index [range 0 [llength $risers]] {
    dict set riser_x $net [snap [expr {$cascode_end + 3.0 + $index}]]
}
set well_left [expr {[dict get $riser_x [lindex $risers end]] + 2.5}]

# PMOS mirror rows under the upper vdd rail and over a tie row of their
# own, the lower one region along, their gate buses run out to the vbp riser
pair_check $sizes $pmos_half
set tie [expr {[lindex $y(vdd_high) 0] + 0.05}]
set row_p [pair_row p up $y(mirror_p) [expr {$well_left + 1.0}] $sizes $pmos_half $pmos_drain $y(tracks_p) $tie first]
set shift_p [expr {[lindex [dict get $row_p regions] 1] - [lindex [dict get $row_p regions] 0]}]
set tie [expr {[lindex $y(vdd_mid) 1] - 0.05}]
set row_pb [pair_row p down $y(mirror_pb) [expr {$well_left + 1.0 + $shift_p}] $sizes $pmos_half $pmos_drain $y(tracks_p) $tie second]
foreach row [list $row_p $row_pb] {
    m2_line [dict get $riser_x vbp] [lindex [dict get $row live] 1] [dict get $row bus]
}
puts "layout: PMOS mirror rows of [llength [dict get $row_p gates]] fingers, [format %.2f [row_length $row_p]] um"

# PMOS cascodes and switches, their vcp bus run out to its riser
set tie [expr {[lindex $y(vdd_low) 1] - 0.05}]
set row_o [island_row p up $y(cascode_p) [expr {$well_left + 1.0}] $sizes $pmos_islands vcp $y(tracks_o) $y(tracks_p) $y(stack_p) [list vdd $tie]]
set pmos_spans [spans_merge [spans_merge [dict get $row_p spans] [dict get $row_pb spans]] [dict get $row_o drops]]
set lower [dict get $row_o uses]
set bus_o [dict get $row_o bus]
m2_line [dict get $riser_x vcp] [lindex [dict get $row_o common] end] $bus_o

# Draw the well with a vdd tie row above and below, joined at the right end
set pmos_end [expr {max([dict get $row_pb right], [dict get $row_o end])}]
set well_right [expr {$pmos_end + 2.5}]
paint_box nwell $well_left $y(well) $well_right $top
ntap_row [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] {*}$y(vdd_low)
ntap_row [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] {*}$y(vdd_mid)
ntap_row [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] {*}$y(vdd_high)
m1_box [expr {$pmos_end + 1.0}] [lindex $y(vdd_low) 0] [expr {$pmos_end + 1.8}] [lindex $y(vdd_high) 1]
puts "layout: PMOS block from [format %.2f $well_left] to [format %.2f $well_right] um"

# Draw the tracks, those of the pins out to their risers; sbt joins the
# pull-ups within the PMOS row
dict for {net span} $nmos_spans {
    if {$net in $sources} {
        lappend span [dict get $riser_x $net]
    }
    m2_line [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span] [track $y(tracks_n) $net]
}
dict for {net span} $pmos_spans {
    m2_line {*}$span [track $y(tracks_p) $net]
}
foreach {uses tracks} [list $upper $y(tracks_c) $lower $y(tracks_o)] {
    dict for {net span} $uses {
        if {[dict exists $riser_x $net]} {
            lappend span [dict get $riser_x $net]
        }
        m2_line [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span] [track $tracks $net]
    }
}

# Risers: each joins its tracks and buses, and a pin's runs to the top edge
set taps [dict create vbn [list [dict get $row_n bus] [dict get $row_nb bus]] \
    vbp [list [dict get $row_p bus] [dict get $row_pb bus]] vcp [list $bus_o]]
foreach net $risers {
    set x [dict get $riser_x $net]
    set stops {}
    if {[dict exists $taps $net]} {
        lappend stops {*}[dict get $taps $net]
    }
    if {[dict exists $upper $net]} {
        lappend stops [track $y(tracks_c) $net]
    }
    if {[dict exists $lower $net]} {
        lappend stops [track $y(tracks_o) $net]
    }
    if {$net in $sources} {
        lappend stops [track $y(tracks_n) $net]
    }
    foreach stop $stops {
        via2 $x $stop
    }
    set low [expr {[tcl::mathfunc::min {*}$stops] - 0.15}]
    if {$net eq "vct" || $net in $sources} {
        paint_box m3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$stops] + 0.15}]
        continue
    }
    paint_box m3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $top
    pin $net m3 [expr {$x - 0.15}] [expr {$top - 0.3}] [expr {$x + 0.15}] $top
}

# Label the supplies on their rails at the bottom and top edges
pin vss m1 0 0 $row_end [lindex $y(vss_rail) 1]
pin vdd m1 [expr {$well_left + 0.3}] [lindex $y(vdd_high) 0] [expr {$well_right - 0.3}] $top

# Write the GDS
set width [expr {max($row_end, $well_right)}]
puts "layout: $cell is [format %.2f $width] um by [format %.2f $top] um, [format %.0f [expr {$width * $top}]] um2"
gds write $cell.gds
puts "layout: wrote [file normalize $cell.gds]"
quit -noprompt
