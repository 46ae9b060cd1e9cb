# Krevo device sizing

# core pair, weak inversion, the wide side at its own current density
device krevo_core MP1 pmos -gmid 18 -id 10u -l 2u -vds 0.6
scaled krevo_core MP2 pmos -of MP1 -count 16 -id 10u -vds 0.35 -vsb 0.1

# core mirror, long because MN3 takes the supply step
device krevo_core MN4 nmos -gmid 6 -id 10u -l 16u -vds 0.55
scaled krevo_core MN3 nmos -of MN4 -count 1 -id 10u -vds 0.6

# copies on vng: the cascoded one that sets the outputs, the vcp pull, the start-up sense
scaled krevo_casgen MNK nmos -of {krevo_core MN4} -count 0.5 -id 5u -vds 0.3
scaled krevo_casgen MNP nmos -of {krevo_core MN4} -count 0.25 -id 2.5u -vds 0.3
scaled krevo_startup MS nmos -of {krevo_core MN4} -count 0.25 -id 2.5u -vds 0.2

# vpd mirror into the vbn and vcn diodes, and the half vpg copy into the vcnk diode
device krevo_casgen {MPA0 MPA1 MPA2 MPA3} pmos -gmid 10 -id 10u -l 2u -vds 0.5
scaled krevo_casgen MPD pmos -of MPA0 -count 0.5 -id 5u -vds 0.7
scaled krevo_casgen MPE pmos -of MPA0 -count 0.5 -id 5u -vds 0.6
scaled krevo_casgen MPB pmos -of {krevo_core MP1} -count 0.5 -id 5u -vds 0.5
device krevo_casgen MPAC pmos -gmid 11.5 -id 40u -l 1u -vds 0.3 -vsb 0.3
device krevo_casgen MPBC pmos -gmid 11.5 -id 5u -l 1u -vds 0.3 -vsb 0.3
device krevo_casgen MNKC nmos -gmid 20 -id 5u -l 1u -vds 0.3 -vsb 0.3

# vcnk, vcn and vcp diodes, set for about 0.3 V across the mirror devices
device krevo_casgen {MNV MNW} nmos -gmid 4.5 -id 5u -l 4u -vds 0.65
device krevo_casgen MPV pmos -gmid 4.3 -id 2.5u -l 2u -vds 0.8

# vbn diode at 4x, the vbp pull at 2x, both in output units
device krevo_bank {MNB0 MNB1 MNB2 MNB3 MNQ0 MNQ1} nmos -gmid 8 -id 10u -l 9.5u -vds 0.28
device krevo_bank {MNC0 MNC1 MNC2 MNC3 MNQC0 MNQC1} nmos -gmid 16 -id 10u -l 1u -vds 0.2 -vsb 0.3

# vbp diode, two source units under one cascode
device krevo_bank {MPQ0 MPQ1} pmos -gmid 8 -id 10u -l 2.75u -vds 0.25
device krevo_bank MPQC pmos -gmid 11.5 -id 20u -l 1u -vds 0.3 -vsb 0.3

# outputs and replica, 100 um2 a sink and 30 um2 a source for matching
device krevo_bank {MS0 MS1 MS2 MS3 MST} nmos -gmid 8 -id 10u -l 9.5u -vds 0.28
device krevo_bank {MC0 MC1 MC2 MC3 MCT} nmos -gmid 16 -id 10u -l 1u -vds 0.2 -vsb 0.3
device krevo_bank {MP0 MP1} pmos -gmid 8 -id 10u -l 2.75u -vds 0.25
device krevo_bank {MPC0 MPC1} pmos -gmid 11.5 -id 10u -l 1u -vds 0.3 -vsb 0.3

# PTAT loop pair, near weak inversion at the loop current, and its copies
device krevo_ptat MP1 pmos -gmid 21.83 -id 1.25u -l 1u -vds 0.4
scaled krevo_ptat MP2 pmos -of MP1 -count 16 -id 1.25u -vds 0.5 -vsb 0.1
scaled krevo_ptat {MPB MPO} pmos -of MP1 -count 1 -id 1.25u -vds 0.3

# PTAT loop mirror, each side under a self-cascode that holds the two drains together
device krevo_ptat MN4 nmos -gmid 6.3 -id 1.25u -l 8u -vds 0.15
scaled krevo_ptat MN3 nmos -of MN4 -count 1 -id 1.25u -vds 0.15
device krevo_ptat MN4C nmos -gmid 23.03 -id 1.25u -l 3u -vds 0.3 -vsb 0.15
scaled krevo_ptat MN3C nmos -of MN4C -count 1 -id 1.25u -vds 0.5 -vsb 0.15

# PTAT output copy cascode, its gate set by the vpc diode
device krevo_ptat MPOC pmos -gmid 19.62 -id 1.25u -l 0.5u -vds 0.3 -vsb 0.2

# PTAT output diode and sink, eight units under self-cascodes of the same ratio
device krevo_ptat MNO nmos -gmid 4.1 -id 1.25u -l 4u -vds 0.1
scaled krevo_ptat MO nmos -of MNO -count 8 -id 10u -vds 0.1
device krevo_ptat MNOC nmos -gmid 13.3 -id 1.25u -l 1u -vds 0.4 -vsb 0.1
scaled krevo_ptat MOC nmos -of MNOC -count 8 -id 10u -vds 0.4 -vsb 0.1

# PTAT cascode bias diodes
device krevo_ptat {MNV MNX} nmos -gmid 4 -id 1.25u -l 4u -vds 0.65
device krevo_ptat MPD pmos -gmid 5.8 -id 1.25u -l 2u -vds 0.65
