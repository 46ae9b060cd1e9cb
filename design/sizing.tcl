# Krevo device sizing

# core pair, at the gm/Id where the current's temperature slope crosses zero
device krevo_core {M1 M2A M2B M2C M2D} nmos -gmid 15 -id 10u -l 4u -vds 0.3
device krevo_core {M3 M4} pmos -gmid 10 -id 10u -l 2u -vds 0.5

# sense copy of the core current, a quarter of M1
device krevo_startup MS nmos -gmid 15 -id 2.5u -l 4u -vds 0.3

# copies of the core current, M4 units, and their cascodes
device krevo_casgen {MPA0 MPA1 MPA2 MPA3 MPB} pmos -gmid 10 -id 10u -l 2u -vds 0.5
device krevo_casgen MPAC pmos -gmid 11.5 -id 40u -l 1u -vds 0.3 -vsb 0.3
device krevo_casgen MPBC pmos -gmid 11.5 -id 10u -l 1u -vds 0.3 -vsb 0.3

# vbn diode at 4x, the vbp pull at 2x, both in output units
device krevo_casgen {MNB0 MNB1 MNB2 MNB3 MNQ0 MNQ1} nmos -gmid 8 -id 10u -l 9.5u -vds 0.28
device krevo_casgen {MNC0 MNC1 MNC2 MNC3 MNQC0 MNQC1} nmos -gmid 16 -id 10u -l 1u -vds 0.2 -vsb 0.3

# vcn and vcp diodes, set for about 0.3 V across the mirror devices
device krevo_casgen MNV nmos -gmid 4.5 -id 10u -l 4u -vds 0.65
device krevo_casgen MPV pmos -gmid 4.3 -id 10u -l 2u -vds 0.8
device krevo_casgen MNP nmos -gmid 15 -id 10u -l 4u -vds 0.3

# vbp diode, two source units under one cascode
device krevo_casgen {MPQ0 MPQ1} pmos -gmid 8 -id 10u -l 2.75u -vds 0.25
device krevo_casgen MPQC pmos -gmid 11.5 -id 20u -l 1u -vds 0.3 -vsb 0.3

# outputs and replica, 100 um2 a sink and 30 um2 a source for matching
device krevo_bank {MS0 MS1 MS2 MS3 MST} nmos -gmid 8 -id 10u -l 9.5u -vds 0.28
device krevo_bank {MC0 MC1 MC2 MC3 MCT} nmos -gmid 16 -id 10u -l 1u -vds 0.2 -vsb 0.3
device krevo_bank {MP0 MP1} pmos -gmid 8 -id 10u -l 2.75u -vds 0.25
device krevo_bank {MPC0 MPC1} pmos -gmid 11.5 -id 10u -l 1u -vds 0.3 -vsb 0.3
