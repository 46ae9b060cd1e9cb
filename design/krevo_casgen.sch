v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Krevo wide-swing cascode bias generator} -420 -660 0 0 0.5 0.5 {}
T {Copies of the core current (M4 units on vpg) feed the vbn diode at 4x and the vcn diode.
vcp comes from a diode pulled by an M1 copy on vng, so the copies' own cascodes need only the core
to start: a vcp set by the vbn pulls would hold every copy off after a clamped power-down.
The vbp diode is two source units under a cascode, pulled by two sink units.} -420 -600 0 0 0.25 0.25 {}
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
T {four copies, 40 uA into the vbn diode} 20 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPA0 l=2u w=13.35u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vpg}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=pa}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPA1 l=2u w=13.35u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=vpg}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=pa}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPA2 l=2u w=13.35u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=vpg}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=pa}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPA3 l=2u w=13.35u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=vpg}
C {lab_pin.sym} 620 -370 0 1 {name=l15 lab=pa}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=vdd}
T {shared cascode} 20 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPAC l=1u w=39.05u ng=39 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l17 lab=pa}
C {lab_pin.sym} -20 -200 0 0 {name=l18 lab=vcp}
C {lab_pin.sym} 20 -170 0 1 {name=l19 lab=vbn}
C {lab_pin.sym} 20 -200 0 1 {name=l20 lab=vdd}
T {copy into the vcn diode} 820 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPB l=2u w=13.35u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l22 lab=vpg}
C {lab_pin.sym} 820 -370 0 1 {name=l23 lab=pb}
C {lab_pin.sym} 820 -400 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPBC l=1u w=9.75u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} 820 -170 0 1 {name=l27 lab=vcn}
C {lab_pin.sym} 820 -200 0 1 {name=l28 lab=vdd}
T {vbn diode cascodes, wide swing: vbn is taken above them} 20 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNC0 l=1u w=6.9u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} -20 100 0 0 {name=l30 lab=vcn}
C {lab_pin.sym} 20 130 0 1 {name=l31 lab=na}
C {lab_pin.sym} 20 100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNC1 l=1u w=6.9u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} 180 100 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 220 130 0 1 {name=l35 lab=na}
C {lab_pin.sym} 220 100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNC2 l=1u w=6.9u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 380 100 0 0 {name=l38 lab=vcn}
C {lab_pin.sym} 420 130 0 1 {name=l39 lab=na}
C {lab_pin.sym} 420 100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNC3 l=1u w=6.9u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l41 lab=vbn}
C {lab_pin.sym} 580 100 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 620 130 0 1 {name=l43 lab=na}
C {lab_pin.sym} 620 100 0 1 {name=l44 lab=vss}
T {vbn diode, four output units at 40 uA for wake-up speed} 20 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNB0 l=9.5u w=11.05u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l45 lab=na}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 20 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNB1 l=9.5u w=11.05u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l49 lab=na}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 220 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNB2 l=9.5u w=11.05u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=na}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 420 430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNB3 l=9.5u w=11.05u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=na}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 620 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l60 lab=vss}
T {vcn diode, VGS of a cascode plus about 0.3 V} 820 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNV l=4u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l61 lab=vcn}
C {lab_pin.sym} 780 100 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 820 130 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l64 lab=vss}
T {vcp diode, VSG of a cascode plus about 0.3 V} 1020 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPV l=2u w=2.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} 1020 -170 0 1 {name=l67 lab=vcp}
C {lab_pin.sym} 1020 -200 0 1 {name=l68 lab=vdd}
T {vcp pull, an M1 copy on vng} 1020 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNP l=4u w=23.3u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l69 lab=vcp}
C {lab_pin.sym} 980 100 0 0 {name=l70 lab=vng}
C {lab_pin.sym} 1020 130 0 1 {name=l71 lab=npf}
C {lab_pin.sym} 1020 100 0 1 {name=l72 lab=vss}
T {Foot, opened in power-down: MNP leaks
about 0.1 uA at ff and 85 C with vng clamped.} 1020 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MNPF l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l73 lab=npf}
C {lab_pin.sym} 980 400 0 0 {name=l74 lab=pd_b}
C {lab_pin.sym} 1020 430 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l76 lab=vss}
T {vbp diode, two source units} 1220 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MPQ0 l=2.75u w=11.95u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 1220 -370 0 1 {name=l79 lab=pq}
C {lab_pin.sym} 1220 -400 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MPQ1 l=2.75u w=11.95u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 1420 -370 0 1 {name=l83 lab=pq}
C {lab_pin.sym} 1420 -400 0 1 {name=l84 lab=vdd}
T {cascode, wide swing: vbp is taken below it} 1220 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPQC l=1u w=19.5u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l85 lab=pq}
C {lab_pin.sym} 1180 -200 0 0 {name=l86 lab=vcp}
C {lab_pin.sym} 1220 -170 0 1 {name=l87 lab=vbp}
C {lab_pin.sym} 1220 -200 0 1 {name=l88 lab=vdd}
T {vbp pull, two sink units, cascoded} 1220 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNQC0 l=1u w=6.9u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l89 lab=vbp}
C {lab_pin.sym} 1180 100 0 0 {name=l90 lab=vcn}
C {lab_pin.sym} 1220 130 0 1 {name=l91 lab=nq}
C {lab_pin.sym} 1220 100 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNQC1 l=1u w=6.9u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l93 lab=vbp}
C {lab_pin.sym} 1380 100 0 0 {name=l94 lab=vcn}
C {lab_pin.sym} 1420 130 0 1 {name=l95 lab=nq}
C {lab_pin.sym} 1420 100 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNQ0 l=9.5u w=11.05u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l97 lab=nq}
C {lab_pin.sym} 1180 400 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 1220 430 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNQ1 l=9.5u w=11.05u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l101 lab=nq}
C {lab_pin.sym} 1380 400 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 1420 430 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l104 lab=vss}
T {clamps: vbn and vcn to vss, vbp and vcp to vdd} 1620 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l105 lab=vbn}
C {lab_pin.sym} 1580 100 0 0 {name=l106 lab=pd}
C {lab_pin.sym} 1620 130 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l109 lab=vcn}
C {lab_pin.sym} 1780 100 0 0 {name=l110 lab=pd}
C {lab_pin.sym} 1820 130 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MK3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l114 lab=pd_b}
C {lab_pin.sym} 1620 -370 0 1 {name=l115 lab=vbp}
C {lab_pin.sym} 1620 -400 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MK4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l118 lab=pd_b}
C {lab_pin.sym} 1820 -370 0 1 {name=l119 lab=vcp}
C {lab_pin.sym} 1820 -400 0 1 {name=l120 lab=vdd}
T {estimated wire loads, the four lines run to the bank} 1620 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -200 0 0 {name=C1 model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 1 {name=l121 lab=vbn}
C {lab_pin.sym} 1600 -170 0 1 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -200 0 0 {name=C2 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 1 {name=l123 lab=vcn}
C {lab_pin.sym} 1700 -170 0 1 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 -200 0 0 {name=C3 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 1 {name=l125 lab=vbp}
C {lab_pin.sym} 1800 -170 0 1 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -200 0 0 {name=C4 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1900 -230 0 1 {name=l127 lab=vcp}
C {lab_pin.sym} 1900 -170 0 1 {name=l128 lab=vss}
