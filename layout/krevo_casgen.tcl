# Krevo cascode generator layout

set cell krevo_casgen
source [file join [file dirname [file normalize [info script]]] block.tcl]

# Take the sizes and nets from the schematic's netlist
leaf_devices $cell

# The four vpd copies and the vpd diode share one common-centroid island.
# MNK keeps the core mirror's 1.45 um fingers, two in one island and one in
# another.
set copies [island_pairs {MPA0 MPA1 MPA2 MPA3 MPD MPA3 MPA2 MPA1 MPA0}]
lassign [islands_split MNK {{2 1.45} {1 1.45}}] feed_left feed_right

# Groups from the left: the vbn branch, the vpg copy into vcnk, the diodes
# and clamps, then the vpd copy into the bank's vcn diode
set groups [list \
    [dict create p [list $copies] n [list $feed_left [island_of MNKC]] risers {vpd}] \
    [dict create p [list [island_of MPAC] [island_of MK5] [island_of MPBC]] n [list $feed_right] \
        risers {vbn vng}] \
    [dict create p [list [island_of MPB] [island_of MK3]] n [list [island_of MNP]] risers {vpg vbp}] \
    [dict create p [list [island_of MPV] [island_of MK4]] \
        n [list [island_of MNPF] [island_of MNV] [island_of MK1] [island_of MK2]] risers {vcp vcnk pd pd_b pdd pdd_b}] \
    [dict create p [list [island_of MPE]] n [list [island_of MNW] [island_of MK6]] risers {vcn}]]

# Check that every device is drawn
check_drawn $groups $nets 1

puts "layout: drawing $cell"
load $cell
set block [draw_block $groups {vpg vng vbn vcn vbp vcp pd pd_b pdd pdd_b}]

finish_block $cell $block
