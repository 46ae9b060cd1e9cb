v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Krevo output bank} -420 -660 0 0 0.5 0.5 {}
T {Each output is its own instance pair, so every device gets its own mismatch draw.
Sinks and the replica: 100 um2 mirror devices at gm/Id 8 in four 2.76 um fingers, under 1 um cascodes.
Sources: 30 um2 mirror devices at gm/Id 8 under 1 um cascodes.
The replica's cascode gate is switched to vcn by ten and held at vss otherwise.
The vbn diode (four sink units fed 40 uA by krevo_casgen), the vbp pull (two sink units) and
the vbp diode (two source units under a cascode) are drawn in the output rows for common centroid.} -420 -600 0 0 0.25 0.25 {}
C {iopin.sym} -380 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -430 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -400 0 0 {name=p3 lab=vbn}
C {ipin.sym} -380 -370 0 0 {name=p4 lab=vcn}
C {ipin.sym} -380 -340 0 0 {name=p5 lab=vbp}
C {ipin.sym} -380 -310 0 0 {name=p6 lab=vcp}
C {ipin.sym} -380 -280 0 0 {name=p7 lab=ten}
C {ipin.sym} -380 -250 0 0 {name=p8 lab=ten_b}
C {ipin.sym} -380 -220 0 0 {name=p9 lab=pd}
C {ipin.sym} -380 -190 0 0 {name=p10 lab=pd_b}
C {ipin.sym} -380 -160 0 0 {name=p18 lab=pdd}
C {opin.sym} -380 -130 0 0 {name=p11 lab=isink0}
C {opin.sym} -380 -100 0 0 {name=p12 lab=isink1}
C {opin.sym} -380 -70 0 0 {name=p13 lab=isink2}
C {opin.sym} -380 -40 0 0 {name=p14 lab=isink3}
C {opin.sym} -380 -10 0 0 {name=p15 lab=isource0}
C {opin.sym} -380 20 0 0 {name=p16 lab=isource1}
C {opin.sym} -380 50 0 0 {name=p17 lab=itest}
T {sink cascodes} 20 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MC0 l=1u w=6.85u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=isink0}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=vcn}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=s0}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MC1 l=1u w=6.85u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l5 lab=isink1}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=vcn}
C {lab_pin.sym} 220 130 0 1 {name=l7 lab=s1}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MC2 l=1u w=6.85u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l9 lab=isink2}
C {lab_pin.sym} 380 100 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 420 130 0 1 {name=l11 lab=s2}
C {lab_pin.sym} 420 100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MC3 l=1u w=6.85u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l13 lab=isink3}
C {lab_pin.sym} 580 100 0 0 {name=l14 lab=vcn}
C {lab_pin.sym} 620 130 0 1 {name=l15 lab=s3}
C {lab_pin.sym} 620 100 0 1 {name=l16 lab=vss}
T {replica cascode} 820 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MCT l=1u w=6.85u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l17 lab=itest}
C {lab_pin.sym} 780 100 0 0 {name=l18 lab=vct}
C {lab_pin.sym} 820 130 0 1 {name=l19 lab=st}
C {lab_pin.sym} 820 100 0 1 {name=l20 lab=vss}
T {sink mirror devices} 20 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MS0 l=9.5u w=10.1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=s0}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MS1 l=9.5u w=10.1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l25 lab=s1}
C {lab_pin.sym} 180 400 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 220 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MS2 l=9.5u w=10.1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l29 lab=s2}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 420 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MS3 l=9.5u w=10.1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l33 lab=s3}
C {lab_pin.sym} 580 400 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 620 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MST l=9.5u w=10.1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l37 lab=st}
C {lab_pin.sym} 780 400 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 820 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l40 lab=vss}
T {replica gate switch} 1020 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MTGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l41 lab=vcn}
C {lab_pin.sym} 980 100 0 0 {name=l42 lab=ten}
C {lab_pin.sym} 1020 130 0 1 {name=l43 lab=vct}
C {lab_pin.sym} 1020 100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MTGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l45 lab=vcn}
C {lab_pin.sym} 980 -200 0 0 {name=l46 lab=ten_b}
C {lab_pin.sym} 1020 -170 0 1 {name=l47 lab=vct}
C {lab_pin.sym} 1020 -200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MTOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l49 lab=vct}
C {lab_pin.sym} 980 400 0 0 {name=l50 lab=ten_b}
C {lab_pin.sym} 1020 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l52 lab=vss}
T {source mirror devices} 20 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP0 l=2.75u w=11.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 20 -370 0 1 {name=l55 lab=p0}
C {lab_pin.sym} 20 -400 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MP1 l=2.75u w=11.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 220 -370 0 1 {name=l59 lab=p1}
C {lab_pin.sym} 220 -400 0 1 {name=l60 lab=vdd}
T {source cascodes} 20 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPC0 l=1u w=9.75u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l61 lab=p0}
C {lab_pin.sym} -20 -200 0 0 {name=l62 lab=vcp}
C {lab_pin.sym} 20 -170 0 1 {name=l63 lab=isource0}
C {lab_pin.sym} 20 -200 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPC1 l=1u w=9.75u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l65 lab=p1}
C {lab_pin.sym} 180 -200 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} 220 -170 0 1 {name=l67 lab=isource1}
C {lab_pin.sym} 220 -200 0 1 {name=l68 lab=vdd}
T {gate clamps at the far end of the lines} 1220 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l69 lab=vbn}
C {lab_pin.sym} 1180 100 0 0 {name=l70 lab=pd}
C {lab_pin.sym} 1220 130 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l74 lab=pd_b}
C {lab_pin.sym} 1220 -170 0 1 {name=l75 lab=vbp}
C {lab_pin.sym} 1220 -200 0 1 {name=l76 lab=vdd}
T {vbn diode cascodes, wide swing: vbn is taken above them} 1620 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MNC0 l=1u w=6.85u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l79 lab=vbn}
C {lab_pin.sym} 1580 100 0 0 {name=l80 lab=vcn}
C {lab_pin.sym} 1620 130 0 1 {name=l81 lab=na}
C {lab_pin.sym} 1620 100 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNC1 l=1u w=6.85u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l83 lab=vbn}
C {lab_pin.sym} 1780 100 0 0 {name=l84 lab=vcn}
C {lab_pin.sym} 1820 130 0 1 {name=l85 lab=na}
C {lab_pin.sym} 1820 100 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MNC2 l=1u w=6.85u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l87 lab=vbn}
C {lab_pin.sym} 1980 100 0 0 {name=l88 lab=vcn}
C {lab_pin.sym} 2020 130 0 1 {name=l89 lab=na}
C {lab_pin.sym} 2020 100 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MNC3 l=1u w=6.85u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l91 lab=vbn}
C {lab_pin.sym} 2180 100 0 0 {name=l92 lab=vcn}
C {lab_pin.sym} 2220 130 0 1 {name=l93 lab=na}
C {lab_pin.sym} 2220 100 0 1 {name=l94 lab=vss}
T {vbn diode, four output units at 40 uA for wake-up speed} 1620 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNB0 l=9.5u w=10.1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l95 lab=na}
C {lab_pin.sym} 1580 400 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 1620 430 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNB1 l=9.5u w=10.1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l99 lab=na}
C {lab_pin.sym} 1780 400 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 1820 430 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1820 400 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNB2 l=9.5u w=10.1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l103 lab=na}
C {lab_pin.sym} 1980 400 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 2020 430 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MNB3 l=9.5u w=10.1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l107 lab=na}
C {lab_pin.sym} 2180 400 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 2220 430 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2220 400 0 1 {name=l110 lab=vss}
T {vbp diode, two source units} 2420 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MPQ0 l=2.75u w=11.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l112 lab=vbp}
C {lab_pin.sym} 2420 -370 0 1 {name=l113 lab=pq}
C {lab_pin.sym} 2420 -400 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=MPQ1 l=2.75u w=11.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2580 -400 0 0 {name=l116 lab=vbp}
C {lab_pin.sym} 2620 -370 0 1 {name=l117 lab=pq}
C {lab_pin.sym} 2620 -400 0 1 {name=l118 lab=vdd}
T {cascode, wide swing: vbp is taken below it} 2420 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MPQC l=1u w=19.5u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l119 lab=pq}
C {lab_pin.sym} 2380 -200 0 0 {name=l120 lab=vcp}
C {lab_pin.sym} 2420 -170 0 1 {name=l121 lab=vbp}
C {lab_pin.sym} 2420 -200 0 1 {name=l122 lab=vdd}
T {vbp pull, two sink units, cascoded} 2420 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MNQC0 l=1u w=6.85u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l123 lab=vbp}
C {lab_pin.sym} 2380 100 0 0 {name=l124 lab=vcn}
C {lab_pin.sym} 2420 130 0 1 {name=l125 lab=nq}
C {lab_pin.sym} 2420 100 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=MNQC1 l=1u w=6.85u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l127 lab=vbp}
C {lab_pin.sym} 2580 100 0 0 {name=l128 lab=vcn}
C {lab_pin.sym} 2620 130 0 1 {name=l129 lab=nq}
C {lab_pin.sym} 2620 100 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MNQ0 l=9.5u w=10.1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l131 lab=nq}
C {lab_pin.sym} 2380 400 0 0 {name=l132 lab=vbn}
C {lab_pin.sym} 2420 430 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2420 400 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MNQ1 l=9.5u w=10.1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l135 lab=nq}
C {lab_pin.sym} 2580 400 0 0 {name=l136 lab=vbn}
C {lab_pin.sym} 2620 430 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 2620 400 0 1 {name=l138 lab=vss}
T {standby pull-ups: in standby only (pd high, pdd low) the sink and replica
cascode sources are held at vdd, so the cascodes see a negative gate-source
voltage and the outputs carry no mirror leakage. Off in deep power-down and when enabled.} 2800 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=MU l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 2780 -300 0 0 {name=l202 lab=pdd}
C {lab_pin.sym} 2820 -270 0 1 {name=l203 lab=sbt}
C {lab_pin.sym} 2820 -300 0 1 {name=l204 lab=vdd}
T {on unless in deep power-down; 1 um long for a low leak into the sources there} 2840 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=ML0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 1 {name=l205 lab=sbt}
C {lab_pin.sym} 2780 -100 0 0 {name=l206 lab=pd_b}
C {lab_pin.sym} 2820 -70 0 1 {name=l207 lab=s0}
C {lab_pin.sym} 2820 -100 0 1 {name=l208 lab=vdd}
T {on with pd; any size passes the 30 nA mirror leak at fast} 2840 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=ML1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 1 {name=l209 lab=sbt}
C {lab_pin.sym} 2980 -100 0 0 {name=l210 lab=pd_b}
C {lab_pin.sym} 3020 -70 0 1 {name=l211 lab=s1}
C {lab_pin.sym} 3020 -100 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -100 0 0 {name=ML2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -130 0 1 {name=l213 lab=sbt}
C {lab_pin.sym} 3180 -100 0 0 {name=l214 lab=pd_b}
C {lab_pin.sym} 3220 -70 0 1 {name=l215 lab=s2}
C {lab_pin.sym} 3220 -100 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -100 0 0 {name=ML3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -130 0 1 {name=l217 lab=sbt}
C {lab_pin.sym} 3380 -100 0 0 {name=l218 lab=pd_b}
C {lab_pin.sym} 3420 -70 0 1 {name=l219 lab=s3}
C {lab_pin.sym} 3420 -100 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -100 0 0 {name=MLT l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -130 0 1 {name=l221 lab=sbt}
C {lab_pin.sym} 3580 -100 0 0 {name=l222 lab=pd_b}
C {lab_pin.sym} 3620 -70 0 1 {name=l223 lab=st}
C {lab_pin.sym} 3620 -100 0 1 {name=l224 lab=vdd}
