v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Krevo wide-swing cascode bias generator} -420 -660 0 0 0.5 0.5 {}
T {vpd is a PMOS diode fed by a cascoded MN4 copy on vng, so it carries the core's degenerated-branch current,
which the supply moves least. Four vpd copies feed the vbn diode at 4x, and a fifth the bank's vcn diode.
vcnk, the gate of MNK's cascode, is fed from vpg and vcp from an MN4 copy on vng, so every cascode bias needs
only the core to start: a chain that waits on its own cascodes would hold every copy off after a clamped power-down.
In standby (pdd low, pd high) the vcnk and vcp branches keep running with the core, and MNK runs into the vpd clamp,
so MNK, MNP and MPB stay saturated and the release leaves vng and vpg undisturbed. vpd, vbn, vbp and the bank's vcn
are clamped, which holds every output off.
The vbn diode, the vbp pull and the vbp diode sit in krevo_bank, in the rows of the outputs they set.} -420 -600 0 0 0.25 0.25 {}
C {iopin.sym} -380 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -430 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -400 0 0 {name=p3 lab=vpg}
C {ipin.sym} -380 -370 0 0 {name=p4 lab=vng}
C {iopin.sym} -380 -340 0 0 {name=p5 lab=vbn}
C {iopin.sym} -380 -310 0 0 {name=p6 lab=vcn}
C {iopin.sym} -380 -280 0 0 {name=p7 lab=vbp}
C {iopin.sym} -380 -250 0 0 {name=p8 lab=vcp}
C {ipin.sym} -380 -220 0 0 {name=p9 lab=pd}
C {ipin.sym} -380 -190 0 0 {name=p10 lab=pd_b}
C {ipin.sym} -380 -160 0 0 {name=p11 lab=pdd}
C {ipin.sym} -380 -130 0 0 {name=p12 lab=pdd_b}
T {four copies of vpd, 40 uA into the vbn diode} 20 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPA0 l=2u w=13.1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vpd}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=pa}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPA1 l=2u w=13.1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=vpd}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=pa}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPA2 l=2u w=13.1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=vpd}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=pa}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPA3 l=2u w=13.1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=vpd}
C {lab_pin.sym} 620 -370 0 1 {name=l15 lab=pa}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=vdd}
T {shared cascode} 20 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPAC l=1u w=39u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l17 lab=pa}
C {lab_pin.sym} -20 -200 0 0 {name=l18 lab=vcp}
C {lab_pin.sym} 20 -170 0 1 {name=l19 lab=vbn}
C {lab_pin.sym} 20 -200 0 1 {name=l20 lab=vdd}
T {half vpg copy into the vcnk diode, kept on in standby} 820 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPB l=2u w=31.7u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l22 lab=vpg}
C {lab_pin.sym} 820 -370 0 1 {name=l23 lab=pb}
C {lab_pin.sym} 820 -400 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPBC l=1u w=4.9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} 820 -170 0 1 {name=l27 lab=vcnk}
C {lab_pin.sym} 820 -200 0 1 {name=l28 lab=vdd}
T {vcnk diode, VGS of a cascode plus about 0.3 V} 820 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNV l=4u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l61 lab=vcnk}
C {lab_pin.sym} 780 100 0 0 {name=l62 lab=vcnk}
C {lab_pin.sym} 820 130 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l64 lab=vss}
T {vcp diode, VSG of a cascode plus about 0.3 V} 1020 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPV l=2u w=0.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} 1020 -170 0 1 {name=l67 lab=vcp}
C {lab_pin.sym} 1020 -200 0 1 {name=l68 lab=vdd}
T {vcp pull, a quarter MN4 copy on vng} 1020 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNP l=16u w=2.175u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l69 lab=vcp}
C {lab_pin.sym} 980 100 0 0 {name=l70 lab=vng}
C {lab_pin.sym} 1020 130 0 1 {name=l71 lab=npf}
C {lab_pin.sym} 1020 100 0 1 {name=l72 lab=vss}
T {Foot, opened in deep power-down: MNP leaks
about 0.1 uA at ff and 85 C with vng clamped.} 1020 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MNPF l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l73 lab=npf}
C {lab_pin.sym} 980 400 0 0 {name=l74 lab=pdd_b}
C {lab_pin.sym} 1020 430 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l76 lab=vss}
T {clamps: vbn and vcn to vss and vbp to vdd in power-down, vcnk to vss and vcp to vdd in deep power-down} 1620 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l105 lab=vbn}
C {lab_pin.sym} 1580 100 0 0 {name=l106 lab=pd}
C {lab_pin.sym} 1620 130 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l109 lab=vcnk}
C {lab_pin.sym} 1780 100 0 0 {name=l110 lab=pdd}
C {lab_pin.sym} 1820 130 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MK3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l114 lab=pd_b}
C {lab_pin.sym} 1620 -370 0 1 {name=l115 lab=vbp}
C {lab_pin.sym} 1620 -400 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MK4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l118 lab=pdd_b}
C {lab_pin.sym} 1820 -370 0 1 {name=l119 lab=vcp}
C {lab_pin.sym} 1820 -400 0 1 {name=l120 lab=vdd}
T {vpd diode at half a copy, fed by a cascoded half MN4 copy on vng} 2020 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MPD l=2u w=6.55u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1980 -400 0 0 {name=l130 lab=vpd}
C {lab_pin.sym} 2020 -370 0 1 {name=l131 lab=vpd}
C {lab_pin.sym} 2020 -400 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MNKC l=1u w=7.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l133 lab=vpd}
C {lab_pin.sym} 1980 100 0 0 {name=l134 lab=vcnk}
C {lab_pin.sym} 2020 130 0 1 {name=l135 lab=nk}
C {lab_pin.sym} 2020 100 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNK l=16u w=4.35u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l137 lab=nk}
C {lab_pin.sym} 1980 400 0 0 {name=l138 lab=vng}
C {lab_pin.sym} 2020 430 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l140 lab=vss}
T {vpd to vdd in power-down} 2220 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=MK5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2180 -400 0 0 {name=l142 lab=pd_b}
C {lab_pin.sym} 2220 -370 0 1 {name=l143 lab=vpd}
C {lab_pin.sym} 2220 -400 0 1 {name=l144 lab=vdd}
T {vpd copy into the bank's vcn diode, off with vpd in standby} 2420 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MPE l=2u w=6.55u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l146 lab=vpd}
C {lab_pin.sym} 2420 -370 0 1 {name=l147 lab=vcn}
C {lab_pin.sym} 2420 -400 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MNW l=4u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l149 lab=vcn}
C {lab_pin.sym} 2380 100 0 0 {name=l150 lab=vcn}
C {lab_pin.sym} 2420 130 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2420 100 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=MK6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l153 lab=vcn}
C {lab_pin.sym} 2580 100 0 0 {name=l154 lab=pd}
C {lab_pin.sym} 2620 130 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2620 100 0 1 {name=l156 lab=vss}
