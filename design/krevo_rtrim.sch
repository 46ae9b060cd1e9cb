v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Krevo trim array} -420 -560 0 0 0.5 0.5 {}
T {Written by design/krevo_rtrim.tcl. Edit the script and run it again, not this file.
Every segment is one 1u by 13u rsil unit. R0 is 83 units.
A higher code shorts more of the array and raises the current.} -420 -500 0 0 0.25 0.25 {}
C {iopin.sym} -380 -360 0 0 {name=p1 lab=rs}
C {iopin.sym} -380 -330 0 0 {name=p2 lab=vdd}
C {iopin.sym} -380 -300 0 0 {name=p3 lab=vss}
C {ipin.sym} -380 -270 0 0 {name=p4 lab=trim4}
C {ipin.sym} -380 -240 0 0 {name=p5 lab=trim3}
C {ipin.sym} -380 -210 0 0 {name=p6 lab=trim2}
C {ipin.sym} -380 -180 0 0 {name=p7 lab=trim1}
C {ipin.sym} -380 -150 0 0 {name=p8 lab=trim0}
C {ipin.sym} -380 -120 0 0 {name=p9 lab=pd_b}
T {trim4: 16 Ru} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RU4_0 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l11 lab=u4_0}
C {sg13g2_pr/rsil.sym} 100 0 0 0 {name=RU4_1 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 1 {name=l12 lab=u4_0}
C {lab_pin.sym} 100 30 0 1 {name=l13 lab=u4_1}
C {sg13g2_pr/rsil.sym} 200 0 0 0 {name=RU4_2 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l14 lab=u4_1}
C {lab_pin.sym} 200 30 0 1 {name=l15 lab=u4_2}
C {sg13g2_pr/rsil.sym} 300 0 0 0 {name=RU4_3 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l16 lab=u4_2}
C {lab_pin.sym} 300 30 0 1 {name=l17 lab=u4_3}
C {sg13g2_pr/rsil.sym} 400 0 0 0 {name=RU4_4 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l18 lab=u4_3}
C {lab_pin.sym} 400 30 0 1 {name=l19 lab=u4_4}
C {sg13g2_pr/rsil.sym} 500 0 0 0 {name=RU4_5 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l20 lab=u4_4}
C {lab_pin.sym} 500 30 0 1 {name=l21 lab=u4_5}
C {sg13g2_pr/rsil.sym} 600 0 0 0 {name=RU4_6 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l22 lab=u4_5}
C {lab_pin.sym} 600 30 0 1 {name=l23 lab=u4_6}
C {sg13g2_pr/rsil.sym} 700 0 0 0 {name=RU4_7 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l24 lab=u4_6}
C {lab_pin.sym} 700 30 0 1 {name=l25 lab=u4_7}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=RU4_8 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l26 lab=u4_7}
C {lab_pin.sym} 800 30 0 1 {name=l27 lab=u4_8}
C {sg13g2_pr/rsil.sym} 900 0 0 0 {name=RU4_9 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l28 lab=u4_8}
C {lab_pin.sym} 900 30 0 1 {name=l29 lab=u4_9}
C {sg13g2_pr/rsil.sym} 1000 0 0 0 {name=RU4_10 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l30 lab=u4_9}
C {lab_pin.sym} 1000 30 0 1 {name=l31 lab=u4_10}
C {sg13g2_pr/rsil.sym} 1100 0 0 0 {name=RU4_11 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l32 lab=u4_10}
C {lab_pin.sym} 1100 30 0 1 {name=l33 lab=u4_11}
C {sg13g2_pr/rsil.sym} 1200 0 0 0 {name=RU4_12 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l34 lab=u4_11}
C {lab_pin.sym} 1200 30 0 1 {name=l35 lab=u4_12}
C {sg13g2_pr/rsil.sym} 1300 0 0 0 {name=RU4_13 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l36 lab=u4_12}
C {lab_pin.sym} 1300 30 0 1 {name=l37 lab=u4_13}
C {sg13g2_pr/rsil.sym} 1400 0 0 0 {name=RU4_14 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l38 lab=u4_13}
C {lab_pin.sym} 1400 30 0 1 {name=l39 lab=u4_14}
C {sg13g2_pr/rsil.sym} 1500 0 0 0 {name=RU4_15 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l40 lab=u4_14}
C {lab_pin.sym} 1500 30 0 1 {name=l41 lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 0 0 0 {name=MS4 l=0.13u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1600 0 0 0 {name=l43 lab=g4}
C {lab_pin.sym} 1640 30 0 1 {name=l44 lab=s3}
C {lab_pin.sym} 1640 0 0 1 {name=l45 lab=vdd}
T {trim3: 8 Ru} 1800 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1800 0 0 0 {name=RU3_0 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l46 lab=s3}
C {lab_pin.sym} 1800 30 0 1 {name=l47 lab=u3_0}
C {sg13g2_pr/rsil.sym} 1900 0 0 0 {name=RU3_1 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 1 {name=l48 lab=u3_0}
C {lab_pin.sym} 1900 30 0 1 {name=l49 lab=u3_1}
C {sg13g2_pr/rsil.sym} 2000 0 0 0 {name=RU3_2 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l50 lab=u3_1}
C {lab_pin.sym} 2000 30 0 1 {name=l51 lab=u3_2}
C {sg13g2_pr/rsil.sym} 2100 0 0 0 {name=RU3_3 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l52 lab=u3_2}
C {lab_pin.sym} 2100 30 0 1 {name=l53 lab=u3_3}
C {sg13g2_pr/rsil.sym} 2200 0 0 0 {name=RU3_4 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 1 {name=l54 lab=u3_3}
C {lab_pin.sym} 2200 30 0 1 {name=l55 lab=u3_4}
C {sg13g2_pr/rsil.sym} 2300 0 0 0 {name=RU3_5 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -30 0 1 {name=l56 lab=u3_4}
C {lab_pin.sym} 2300 30 0 1 {name=l57 lab=u3_5}
C {sg13g2_pr/rsil.sym} 2400 0 0 0 {name=RU3_6 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 1 {name=l58 lab=u3_5}
C {lab_pin.sym} 2400 30 0 1 {name=l59 lab=u3_6}
C {sg13g2_pr/rsil.sym} 2500 0 0 0 {name=RU3_7 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -30 0 1 {name=l60 lab=u3_6}
C {lab_pin.sym} 2500 30 0 1 {name=l61 lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 0 0 0 {name=MS3 l=0.13u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 -30 0 1 {name=l62 lab=s3}
C {lab_pin.sym} 2600 0 0 0 {name=l63 lab=g3}
C {lab_pin.sym} 2640 30 0 1 {name=l64 lab=s2}
C {lab_pin.sym} 2640 0 0 1 {name=l65 lab=vdd}
T {trim2: 4 Ru} 0 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=RU2_0 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l66 lab=s2}
C {lab_pin.sym} 0 330 0 1 {name=l67 lab=u2_0}
C {sg13g2_pr/rsil.sym} 100 300 0 0 {name=RU2_1 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 1 {name=l68 lab=u2_0}
C {lab_pin.sym} 100 330 0 1 {name=l69 lab=u2_1}
C {sg13g2_pr/rsil.sym} 200 300 0 0 {name=RU2_2 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 1 {name=l70 lab=u2_1}
C {lab_pin.sym} 200 330 0 1 {name=l71 lab=u2_2}
C {sg13g2_pr/rsil.sym} 300 300 0 0 {name=RU2_3 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 1 {name=l72 lab=u2_2}
C {lab_pin.sym} 300 330 0 1 {name=l73 lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=MS2 l=0.13u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l74 lab=s2}
C {lab_pin.sym} 400 300 0 0 {name=l75 lab=g2}
C {lab_pin.sym} 440 330 0 1 {name=l76 lab=s1}
C {lab_pin.sym} 440 300 0 1 {name=l77 lab=vdd}
T {trim1: 2 Ru} 600 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 300 0 0 {name=RU1_0 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l78 lab=s1}
C {lab_pin.sym} 600 330 0 1 {name=l79 lab=u1_0}
C {sg13g2_pr/rsil.sym} 700 300 0 0 {name=RU1_1 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 270 0 1 {name=l80 lab=u1_0}
C {lab_pin.sym} 700 330 0 1 {name=l81 lab=s0}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 300 0 0 {name=MS1 l=0.13u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 270 0 1 {name=l82 lab=s1}
C {lab_pin.sym} 800 300 0 0 {name=l83 lab=g1}
C {lab_pin.sym} 840 330 0 1 {name=l84 lab=s0}
C {lab_pin.sym} 840 300 0 1 {name=l85 lab=vdd}
T {trim0: 1 Ru} 1000 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 300 0 0 {name=RU0_0 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 1 {name=l86 lab=s0}
C {lab_pin.sym} 1000 330 0 1 {name=l87 lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 300 0 0 {name=MS0 l=0.13u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 270 0 1 {name=l88 lab=s0}
C {lab_pin.sym} 1100 300 0 0 {name=l89 lab=g0}
C {lab_pin.sym} 1140 330 0 1 {name=l90 lab=sb}
C {lab_pin.sym} 1140 300 0 1 {name=l91 lab=vdd}
T {R0} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 600 0 0 {name=RB0 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l92 lab=sb}
C {lab_pin.sym} 0 630 0 1 {name=l93 lab=r0_0}
C {sg13g2_pr/rsil.sym} 100 600 0 0 {name=RB1 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 570 0 1 {name=l94 lab=r0_0}
C {lab_pin.sym} 100 630 0 1 {name=l95 lab=r0_1}
C {sg13g2_pr/rsil.sym} 200 600 0 0 {name=RB2 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 1 {name=l96 lab=r0_1}
C {lab_pin.sym} 200 630 0 1 {name=l97 lab=r0_2}
C {sg13g2_pr/rsil.sym} 300 600 0 0 {name=RB3 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 1 {name=l98 lab=r0_2}
C {lab_pin.sym} 300 630 0 1 {name=l99 lab=r0_3}
C {sg13g2_pr/rsil.sym} 400 600 0 0 {name=RB4 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l100 lab=r0_3}
C {lab_pin.sym} 400 630 0 1 {name=l101 lab=r0_4}
C {sg13g2_pr/rsil.sym} 500 600 0 0 {name=RB5 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 1 {name=l102 lab=r0_4}
C {lab_pin.sym} 500 630 0 1 {name=l103 lab=r0_5}
C {sg13g2_pr/rsil.sym} 600 600 0 0 {name=RB6 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l104 lab=r0_5}
C {lab_pin.sym} 600 630 0 1 {name=l105 lab=r0_6}
C {sg13g2_pr/rsil.sym} 700 600 0 0 {name=RB7 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 570 0 1 {name=l106 lab=r0_6}
C {lab_pin.sym} 700 630 0 1 {name=l107 lab=r0_7}
C {sg13g2_pr/rsil.sym} 800 600 0 0 {name=RB8 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 1 {name=l108 lab=r0_7}
C {lab_pin.sym} 800 630 0 1 {name=l109 lab=r0_8}
C {sg13g2_pr/rsil.sym} 900 600 0 0 {name=RB9 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 1 {name=l110 lab=r0_8}
C {lab_pin.sym} 900 630 0 1 {name=l111 lab=r0_9}
C {sg13g2_pr/rsil.sym} 1000 600 0 0 {name=RB10 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 1 {name=l112 lab=r0_9}
C {lab_pin.sym} 1000 630 0 1 {name=l113 lab=r0_10}
C {sg13g2_pr/rsil.sym} 1100 600 0 0 {name=RB11 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 570 0 1 {name=l114 lab=r0_10}
C {lab_pin.sym} 1100 630 0 1 {name=l115 lab=r0_11}
C {sg13g2_pr/rsil.sym} 1200 600 0 0 {name=RB12 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 1 {name=l116 lab=r0_11}
C {lab_pin.sym} 1200 630 0 1 {name=l117 lab=r0_12}
C {sg13g2_pr/rsil.sym} 1300 600 0 0 {name=RB13 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 570 0 1 {name=l118 lab=r0_12}
C {lab_pin.sym} 1300 630 0 1 {name=l119 lab=r0_13}
C {sg13g2_pr/rsil.sym} 1400 600 0 0 {name=RB14 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 1 {name=l120 lab=r0_13}
C {lab_pin.sym} 1400 630 0 1 {name=l121 lab=r0_14}
C {sg13g2_pr/rsil.sym} 1500 600 0 0 {name=RB15 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 1 {name=l122 lab=r0_14}
C {lab_pin.sym} 1500 630 0 1 {name=l123 lab=r0_15}
C {sg13g2_pr/rsil.sym} 1600 600 0 0 {name=RB16 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 1 {name=l124 lab=r0_15}
C {lab_pin.sym} 1600 630 0 1 {name=l125 lab=r0_16}
C {sg13g2_pr/rsil.sym} 1700 600 0 0 {name=RB17 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 570 0 1 {name=l126 lab=r0_16}
C {lab_pin.sym} 1700 630 0 1 {name=l127 lab=r0_17}
C {sg13g2_pr/rsil.sym} 1800 600 0 0 {name=RB18 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 1 {name=l128 lab=r0_17}
C {lab_pin.sym} 1800 630 0 1 {name=l129 lab=r0_18}
C {sg13g2_pr/rsil.sym} 1900 600 0 0 {name=RB19 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 570 0 1 {name=l130 lab=r0_18}
C {lab_pin.sym} 1900 630 0 1 {name=l131 lab=r0_19}
C {sg13g2_pr/rsil.sym} 2000 600 0 0 {name=RB20 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 1 {name=l132 lab=r0_19}
C {lab_pin.sym} 2000 630 0 1 {name=l133 lab=r0_20}
C {sg13g2_pr/rsil.sym} 0 900 0 0 {name=RB21 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l134 lab=r0_20}
C {lab_pin.sym} 0 930 0 1 {name=l135 lab=r0_21}
C {sg13g2_pr/rsil.sym} 100 900 0 0 {name=RB22 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 870 0 1 {name=l136 lab=r0_21}
C {lab_pin.sym} 100 930 0 1 {name=l137 lab=r0_22}
C {sg13g2_pr/rsil.sym} 200 900 0 0 {name=RB23 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 1 {name=l138 lab=r0_22}
C {lab_pin.sym} 200 930 0 1 {name=l139 lab=r0_23}
C {sg13g2_pr/rsil.sym} 300 900 0 0 {name=RB24 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 1 {name=l140 lab=r0_23}
C {lab_pin.sym} 300 930 0 1 {name=l141 lab=r0_24}
C {sg13g2_pr/rsil.sym} 400 900 0 0 {name=RB25 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 1 {name=l142 lab=r0_24}
C {lab_pin.sym} 400 930 0 1 {name=l143 lab=r0_25}
C {sg13g2_pr/rsil.sym} 500 900 0 0 {name=RB26 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 1 {name=l144 lab=r0_25}
C {lab_pin.sym} 500 930 0 1 {name=l145 lab=r0_26}
C {sg13g2_pr/rsil.sym} 600 900 0 0 {name=RB27 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 1 {name=l146 lab=r0_26}
C {lab_pin.sym} 600 930 0 1 {name=l147 lab=r0_27}
C {sg13g2_pr/rsil.sym} 700 900 0 0 {name=RB28 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 870 0 1 {name=l148 lab=r0_27}
C {lab_pin.sym} 700 930 0 1 {name=l149 lab=r0_28}
C {sg13g2_pr/rsil.sym} 800 900 0 0 {name=RB29 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 1 {name=l150 lab=r0_28}
C {lab_pin.sym} 800 930 0 1 {name=l151 lab=r0_29}
C {sg13g2_pr/rsil.sym} 900 900 0 0 {name=RB30 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 870 0 1 {name=l152 lab=r0_29}
C {lab_pin.sym} 900 930 0 1 {name=l153 lab=r0_30}
C {sg13g2_pr/rsil.sym} 1000 900 0 0 {name=RB31 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 1 {name=l154 lab=r0_30}
C {lab_pin.sym} 1000 930 0 1 {name=l155 lab=r0_31}
C {sg13g2_pr/rsil.sym} 1100 900 0 0 {name=RB32 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 870 0 1 {name=l156 lab=r0_31}
C {lab_pin.sym} 1100 930 0 1 {name=l157 lab=r0_32}
C {sg13g2_pr/rsil.sym} 1200 900 0 0 {name=RB33 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 1 {name=l158 lab=r0_32}
C {lab_pin.sym} 1200 930 0 1 {name=l159 lab=r0_33}
C {sg13g2_pr/rsil.sym} 1300 900 0 0 {name=RB34 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 870 0 1 {name=l160 lab=r0_33}
C {lab_pin.sym} 1300 930 0 1 {name=l161 lab=r0_34}
C {sg13g2_pr/rsil.sym} 1400 900 0 0 {name=RB35 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 870 0 1 {name=l162 lab=r0_34}
C {lab_pin.sym} 1400 930 0 1 {name=l163 lab=r0_35}
C {sg13g2_pr/rsil.sym} 1500 900 0 0 {name=RB36 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 1 {name=l164 lab=r0_35}
C {lab_pin.sym} 1500 930 0 1 {name=l165 lab=r0_36}
C {sg13g2_pr/rsil.sym} 1600 900 0 0 {name=RB37 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 1 {name=l166 lab=r0_36}
C {lab_pin.sym} 1600 930 0 1 {name=l167 lab=r0_37}
C {sg13g2_pr/rsil.sym} 1700 900 0 0 {name=RB38 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 870 0 1 {name=l168 lab=r0_37}
C {lab_pin.sym} 1700 930 0 1 {name=l169 lab=r0_38}
C {sg13g2_pr/rsil.sym} 1800 900 0 0 {name=RB39 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 870 0 1 {name=l170 lab=r0_38}
C {lab_pin.sym} 1800 930 0 1 {name=l171 lab=r0_39}
C {sg13g2_pr/rsil.sym} 1900 900 0 0 {name=RB40 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 870 0 1 {name=l172 lab=r0_39}
C {lab_pin.sym} 1900 930 0 1 {name=l173 lab=r0_40}
C {sg13g2_pr/rsil.sym} 2000 900 0 0 {name=RB41 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 1 {name=l174 lab=r0_40}
C {lab_pin.sym} 2000 930 0 1 {name=l175 lab=r0_41}
C {sg13g2_pr/rsil.sym} 0 1200 0 0 {name=RB42 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l176 lab=r0_41}
C {lab_pin.sym} 0 1230 0 1 {name=l177 lab=r0_42}
C {sg13g2_pr/rsil.sym} 100 1200 0 0 {name=RB43 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1170 0 1 {name=l178 lab=r0_42}
C {lab_pin.sym} 100 1230 0 1 {name=l179 lab=r0_43}
C {sg13g2_pr/rsil.sym} 200 1200 0 0 {name=RB44 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 1 {name=l180 lab=r0_43}
C {lab_pin.sym} 200 1230 0 1 {name=l181 lab=r0_44}
C {sg13g2_pr/rsil.sym} 300 1200 0 0 {name=RB45 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 1 {name=l182 lab=r0_44}
C {lab_pin.sym} 300 1230 0 1 {name=l183 lab=r0_45}
C {sg13g2_pr/rsil.sym} 400 1200 0 0 {name=RB46 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 1 {name=l184 lab=r0_45}
C {lab_pin.sym} 400 1230 0 1 {name=l185 lab=r0_46}
C {sg13g2_pr/rsil.sym} 500 1200 0 0 {name=RB47 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1170 0 1 {name=l186 lab=r0_46}
C {lab_pin.sym} 500 1230 0 1 {name=l187 lab=r0_47}
C {sg13g2_pr/rsil.sym} 600 1200 0 0 {name=RB48 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 1 {name=l188 lab=r0_47}
C {lab_pin.sym} 600 1230 0 1 {name=l189 lab=r0_48}
C {sg13g2_pr/rsil.sym} 700 1200 0 0 {name=RB49 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1170 0 1 {name=l190 lab=r0_48}
C {lab_pin.sym} 700 1230 0 1 {name=l191 lab=r0_49}
C {sg13g2_pr/rsil.sym} 800 1200 0 0 {name=RB50 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 1 {name=l192 lab=r0_49}
C {lab_pin.sym} 800 1230 0 1 {name=l193 lab=r0_50}
C {sg13g2_pr/rsil.sym} 900 1200 0 0 {name=RB51 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1170 0 1 {name=l194 lab=r0_50}
C {lab_pin.sym} 900 1230 0 1 {name=l195 lab=r0_51}
C {sg13g2_pr/rsil.sym} 1000 1200 0 0 {name=RB52 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 1 {name=l196 lab=r0_51}
C {lab_pin.sym} 1000 1230 0 1 {name=l197 lab=r0_52}
C {sg13g2_pr/rsil.sym} 1100 1200 0 0 {name=RB53 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1170 0 1 {name=l198 lab=r0_52}
C {lab_pin.sym} 1100 1230 0 1 {name=l199 lab=r0_53}
C {sg13g2_pr/rsil.sym} 1200 1200 0 0 {name=RB54 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l200 lab=r0_53}
C {lab_pin.sym} 1200 1230 0 1 {name=l201 lab=r0_54}
C {sg13g2_pr/rsil.sym} 1300 1200 0 0 {name=RB55 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1170 0 1 {name=l202 lab=r0_54}
C {lab_pin.sym} 1300 1230 0 1 {name=l203 lab=r0_55}
C {sg13g2_pr/rsil.sym} 1400 1200 0 0 {name=RB56 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1170 0 1 {name=l204 lab=r0_55}
C {lab_pin.sym} 1400 1230 0 1 {name=l205 lab=r0_56}
C {sg13g2_pr/rsil.sym} 1500 1200 0 0 {name=RB57 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1170 0 1 {name=l206 lab=r0_56}
C {lab_pin.sym} 1500 1230 0 1 {name=l207 lab=r0_57}
C {sg13g2_pr/rsil.sym} 1600 1200 0 0 {name=RB58 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 1 {name=l208 lab=r0_57}
C {lab_pin.sym} 1600 1230 0 1 {name=l209 lab=r0_58}
C {sg13g2_pr/rsil.sym} 1700 1200 0 0 {name=RB59 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1170 0 1 {name=l210 lab=r0_58}
C {lab_pin.sym} 1700 1230 0 1 {name=l211 lab=r0_59}
C {sg13g2_pr/rsil.sym} 1800 1200 0 0 {name=RB60 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1170 0 1 {name=l212 lab=r0_59}
C {lab_pin.sym} 1800 1230 0 1 {name=l213 lab=r0_60}
C {sg13g2_pr/rsil.sym} 1900 1200 0 0 {name=RB61 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1170 0 1 {name=l214 lab=r0_60}
C {lab_pin.sym} 1900 1230 0 1 {name=l215 lab=r0_61}
C {sg13g2_pr/rsil.sym} 2000 1200 0 0 {name=RB62 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 1 {name=l216 lab=r0_61}
C {lab_pin.sym} 2000 1230 0 1 {name=l217 lab=r0_62}
C {sg13g2_pr/rsil.sym} 0 1500 0 0 {name=RB63 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l218 lab=r0_62}
C {lab_pin.sym} 0 1530 0 1 {name=l219 lab=r0_63}
C {sg13g2_pr/rsil.sym} 100 1500 0 0 {name=RB64 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1470 0 1 {name=l220 lab=r0_63}
C {lab_pin.sym} 100 1530 0 1 {name=l221 lab=r0_64}
C {sg13g2_pr/rsil.sym} 200 1500 0 0 {name=RB65 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1470 0 1 {name=l222 lab=r0_64}
C {lab_pin.sym} 200 1530 0 1 {name=l223 lab=r0_65}
C {sg13g2_pr/rsil.sym} 300 1500 0 0 {name=RB66 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1470 0 1 {name=l224 lab=r0_65}
C {lab_pin.sym} 300 1530 0 1 {name=l225 lab=r0_66}
C {sg13g2_pr/rsil.sym} 400 1500 0 0 {name=RB67 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 1 {name=l226 lab=r0_66}
C {lab_pin.sym} 400 1530 0 1 {name=l227 lab=r0_67}
C {sg13g2_pr/rsil.sym} 500 1500 0 0 {name=RB68 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1470 0 1 {name=l228 lab=r0_67}
C {lab_pin.sym} 500 1530 0 1 {name=l229 lab=r0_68}
C {sg13g2_pr/rsil.sym} 600 1500 0 0 {name=RB69 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1470 0 1 {name=l230 lab=r0_68}
C {lab_pin.sym} 600 1530 0 1 {name=l231 lab=r0_69}
C {sg13g2_pr/rsil.sym} 700 1500 0 0 {name=RB70 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1470 0 1 {name=l232 lab=r0_69}
C {lab_pin.sym} 700 1530 0 1 {name=l233 lab=r0_70}
C {sg13g2_pr/rsil.sym} 800 1500 0 0 {name=RB71 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1470 0 1 {name=l234 lab=r0_70}
C {lab_pin.sym} 800 1530 0 1 {name=l235 lab=r0_71}
C {sg13g2_pr/rsil.sym} 900 1500 0 0 {name=RB72 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1470 0 1 {name=l236 lab=r0_71}
C {lab_pin.sym} 900 1530 0 1 {name=l237 lab=r0_72}
C {sg13g2_pr/rsil.sym} 1000 1500 0 0 {name=RB73 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1470 0 1 {name=l238 lab=r0_72}
C {lab_pin.sym} 1000 1530 0 1 {name=l239 lab=r0_73}
C {sg13g2_pr/rsil.sym} 1100 1500 0 0 {name=RB74 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1470 0 1 {name=l240 lab=r0_73}
C {lab_pin.sym} 1100 1530 0 1 {name=l241 lab=r0_74}
C {sg13g2_pr/rsil.sym} 1200 1500 0 0 {name=RB75 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 1 {name=l242 lab=r0_74}
C {lab_pin.sym} 1200 1530 0 1 {name=l243 lab=r0_75}
C {sg13g2_pr/rsil.sym} 1300 1500 0 0 {name=RB76 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1470 0 1 {name=l244 lab=r0_75}
C {lab_pin.sym} 1300 1530 0 1 {name=l245 lab=r0_76}
C {sg13g2_pr/rsil.sym} 1400 1500 0 0 {name=RB77 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1470 0 1 {name=l246 lab=r0_76}
C {lab_pin.sym} 1400 1530 0 1 {name=l247 lab=r0_77}
C {sg13g2_pr/rsil.sym} 1500 1500 0 0 {name=RB78 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1470 0 1 {name=l248 lab=r0_77}
C {lab_pin.sym} 1500 1530 0 1 {name=l249 lab=r0_78}
C {sg13g2_pr/rsil.sym} 1600 1500 0 0 {name=RB79 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1470 0 1 {name=l250 lab=r0_78}
C {lab_pin.sym} 1600 1530 0 1 {name=l251 lab=r0_79}
C {sg13g2_pr/rsil.sym} 1700 1500 0 0 {name=RB80 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1470 0 1 {name=l252 lab=r0_79}
C {lab_pin.sym} 1700 1530 0 1 {name=l253 lab=r0_80}
C {sg13g2_pr/rsil.sym} 1800 1500 0 0 {name=RB81 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1470 0 1 {name=l254 lab=r0_80}
C {lab_pin.sym} 1800 1530 0 1 {name=l255 lab=r0_81}
C {sg13g2_pr/rsil.sym} 1900 1500 0 0 {name=RB82 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1470 0 1 {name=l256 lab=r0_81}
C {lab_pin.sym} 1900 1530 0 1 {name=l257 lab=rs}
T {dummies, both ends on vdd} 0 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1800 0 0 {name=RD0 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 0 1830 0 1 {name=l259 lab=vdd}
C {sg13g2_pr/rsil.sym} 100 1800 0 0 {name=RD1 w=1u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1770 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 100 1830 0 1 {name=l261 lab=vdd}
T {level shifters: g<bit> is low, and the switch on, while trim<bit> is high} 0 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MLI4P l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l262 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l263 lab=trim4}
C {lab_pin.sym} 20 2130 0 1 {name=l264 lab=tb4}
C {lab_pin.sym} 20 2100 0 1 {name=l265 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=MLI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l266 lab=tb4}
C {lab_pin.sym} -20 2300 0 0 {name=l267 lab=trim4}
C {lab_pin.sym} 20 2330 0 1 {name=l268 lab=foot}
C {lab_pin.sym} 20 2300 0 1 {name=l269 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 2100 0 0 {name=MLA4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 2070 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 130 2100 0 0 {name=l271 lab=h4}
C {lab_pin.sym} 170 2130 0 1 {name=l272 lab=g4}
C {lab_pin.sym} 170 2100 0 1 {name=l273 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 2300 0 0 {name=MLA4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 2270 0 1 {name=l274 lab=g4}
C {lab_pin.sym} 130 2300 0 0 {name=l275 lab=trim4}
C {lab_pin.sym} 170 2330 0 1 {name=l276 lab=foot}
C {lab_pin.sym} 170 2300 0 1 {name=l277 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=MLB4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 1 {name=l278 lab=vdd}
C {lab_pin.sym} 280 2100 0 0 {name=l279 lab=g4}
C {lab_pin.sym} 320 2130 0 1 {name=l280 lab=h4}
C {lab_pin.sym} 320 2100 0 1 {name=l281 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2300 0 0 {name=MLB4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2270 0 1 {name=l282 lab=h4}
C {lab_pin.sym} 280 2300 0 0 {name=l283 lab=tb4}
C {lab_pin.sym} 320 2330 0 1 {name=l284 lab=foot}
C {lab_pin.sym} 320 2300 0 1 {name=l285 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1900 0 0 {name=MLG4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 1870 0 1 {name=l286 lab=vdd}
C {lab_pin.sym} 130 1900 0 0 {name=l287 lab=pd_b}
C {lab_pin.sym} 170 1930 0 1 {name=l288 lab=g4}
C {lab_pin.sym} 170 1900 0 1 {name=l289 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=MLH4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1870 0 1 {name=l290 lab=vdd}
C {lab_pin.sym} 280 1900 0 0 {name=l291 lab=pd_b}
C {lab_pin.sym} 320 1930 0 1 {name=l292 lab=h4}
C {lab_pin.sym} 320 1900 0 1 {name=l293 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2100 0 0 {name=MLI3P l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2070 0 1 {name=l294 lab=vdd}
C {lab_pin.sym} 480 2100 0 0 {name=l295 lab=trim3}
C {lab_pin.sym} 520 2130 0 1 {name=l296 lab=tb3}
C {lab_pin.sym} 520 2100 0 1 {name=l297 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2300 0 0 {name=MLI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2270 0 1 {name=l298 lab=tb3}
C {lab_pin.sym} 480 2300 0 0 {name=l299 lab=trim3}
C {lab_pin.sym} 520 2330 0 1 {name=l300 lab=foot}
C {lab_pin.sym} 520 2300 0 1 {name=l301 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 2100 0 0 {name=MLA3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 2070 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 630 2100 0 0 {name=l303 lab=h3}
C {lab_pin.sym} 670 2130 0 1 {name=l304 lab=g3}
C {lab_pin.sym} 670 2100 0 1 {name=l305 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 2300 0 0 {name=MLA3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 2270 0 1 {name=l306 lab=g3}
C {lab_pin.sym} 630 2300 0 0 {name=l307 lab=trim3}
C {lab_pin.sym} 670 2330 0 1 {name=l308 lab=foot}
C {lab_pin.sym} 670 2300 0 1 {name=l309 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=MLB3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l310 lab=vdd}
C {lab_pin.sym} 780 2100 0 0 {name=l311 lab=g3}
C {lab_pin.sym} 820 2130 0 1 {name=l312 lab=h3}
C {lab_pin.sym} 820 2100 0 1 {name=l313 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2300 0 0 {name=MLB3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2270 0 1 {name=l314 lab=h3}
C {lab_pin.sym} 780 2300 0 0 {name=l315 lab=tb3}
C {lab_pin.sym} 820 2330 0 1 {name=l316 lab=foot}
C {lab_pin.sym} 820 2300 0 1 {name=l317 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 1900 0 0 {name=MLG3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 1870 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 630 1900 0 0 {name=l319 lab=pd_b}
C {lab_pin.sym} 670 1930 0 1 {name=l320 lab=g3}
C {lab_pin.sym} 670 1900 0 1 {name=l321 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1900 0 0 {name=MLH3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1870 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 780 1900 0 0 {name=l323 lab=pd_b}
C {lab_pin.sym} 820 1930 0 1 {name=l324 lab=h3}
C {lab_pin.sym} 820 1900 0 1 {name=l325 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2100 0 0 {name=MLI2P l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l326 lab=vdd}
C {lab_pin.sym} 980 2100 0 0 {name=l327 lab=trim2}
C {lab_pin.sym} 1020 2130 0 1 {name=l328 lab=tb2}
C {lab_pin.sym} 1020 2100 0 1 {name=l329 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2300 0 0 {name=MLI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 1 {name=l330 lab=tb2}
C {lab_pin.sym} 980 2300 0 0 {name=l331 lab=trim2}
C {lab_pin.sym} 1020 2330 0 1 {name=l332 lab=foot}
C {lab_pin.sym} 1020 2300 0 1 {name=l333 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 2100 0 0 {name=MLA2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 2070 0 1 {name=l334 lab=vdd}
C {lab_pin.sym} 1130 2100 0 0 {name=l335 lab=h2}
C {lab_pin.sym} 1170 2130 0 1 {name=l336 lab=g2}
C {lab_pin.sym} 1170 2100 0 1 {name=l337 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 2300 0 0 {name=MLA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 2270 0 1 {name=l338 lab=g2}
C {lab_pin.sym} 1130 2300 0 0 {name=l339 lab=trim2}
C {lab_pin.sym} 1170 2330 0 1 {name=l340 lab=foot}
C {lab_pin.sym} 1170 2300 0 1 {name=l341 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2100 0 0 {name=MLB2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2070 0 1 {name=l342 lab=vdd}
C {lab_pin.sym} 1280 2100 0 0 {name=l343 lab=g2}
C {lab_pin.sym} 1320 2130 0 1 {name=l344 lab=h2}
C {lab_pin.sym} 1320 2100 0 1 {name=l345 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2300 0 0 {name=MLB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2270 0 1 {name=l346 lab=h2}
C {lab_pin.sym} 1280 2300 0 0 {name=l347 lab=tb2}
C {lab_pin.sym} 1320 2330 0 1 {name=l348 lab=foot}
C {lab_pin.sym} 1320 2300 0 1 {name=l349 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 1900 0 0 {name=MLG2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 1870 0 1 {name=l350 lab=vdd}
C {lab_pin.sym} 1130 1900 0 0 {name=l351 lab=pd_b}
C {lab_pin.sym} 1170 1930 0 1 {name=l352 lab=g2}
C {lab_pin.sym} 1170 1900 0 1 {name=l353 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1900 0 0 {name=MLH2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1870 0 1 {name=l354 lab=vdd}
C {lab_pin.sym} 1280 1900 0 0 {name=l355 lab=pd_b}
C {lab_pin.sym} 1320 1930 0 1 {name=l356 lab=h2}
C {lab_pin.sym} 1320 1900 0 1 {name=l357 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2100 0 0 {name=MLI1P l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 1 {name=l358 lab=vdd}
C {lab_pin.sym} 1480 2100 0 0 {name=l359 lab=trim1}
C {lab_pin.sym} 1520 2130 0 1 {name=l360 lab=tb1}
C {lab_pin.sym} 1520 2100 0 1 {name=l361 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2300 0 0 {name=MLI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2270 0 1 {name=l362 lab=tb1}
C {lab_pin.sym} 1480 2300 0 0 {name=l363 lab=trim1}
C {lab_pin.sym} 1520 2330 0 1 {name=l364 lab=foot}
C {lab_pin.sym} 1520 2300 0 1 {name=l365 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 2100 0 0 {name=MLA1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 2070 0 1 {name=l366 lab=vdd}
C {lab_pin.sym} 1630 2100 0 0 {name=l367 lab=h1}
C {lab_pin.sym} 1670 2130 0 1 {name=l368 lab=g1}
C {lab_pin.sym} 1670 2100 0 1 {name=l369 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 2300 0 0 {name=MLA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 2270 0 1 {name=l370 lab=g1}
C {lab_pin.sym} 1630 2300 0 0 {name=l371 lab=trim1}
C {lab_pin.sym} 1670 2330 0 1 {name=l372 lab=foot}
C {lab_pin.sym} 1670 2300 0 1 {name=l373 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2100 0 0 {name=MLB1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 1 {name=l374 lab=vdd}
C {lab_pin.sym} 1780 2100 0 0 {name=l375 lab=g1}
C {lab_pin.sym} 1820 2130 0 1 {name=l376 lab=h1}
C {lab_pin.sym} 1820 2100 0 1 {name=l377 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2300 0 0 {name=MLB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2270 0 1 {name=l378 lab=h1}
C {lab_pin.sym} 1780 2300 0 0 {name=l379 lab=tb1}
C {lab_pin.sym} 1820 2330 0 1 {name=l380 lab=foot}
C {lab_pin.sym} 1820 2300 0 1 {name=l381 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 1900 0 0 {name=MLG1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 1870 0 1 {name=l382 lab=vdd}
C {lab_pin.sym} 1630 1900 0 0 {name=l383 lab=pd_b}
C {lab_pin.sym} 1670 1930 0 1 {name=l384 lab=g1}
C {lab_pin.sym} 1670 1900 0 1 {name=l385 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1900 0 0 {name=MLH1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1870 0 1 {name=l386 lab=vdd}
C {lab_pin.sym} 1780 1900 0 0 {name=l387 lab=pd_b}
C {lab_pin.sym} 1820 1930 0 1 {name=l388 lab=h1}
C {lab_pin.sym} 1820 1900 0 1 {name=l389 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=MLI0P l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l390 lab=vdd}
C {lab_pin.sym} 1980 2100 0 0 {name=l391 lab=trim0}
C {lab_pin.sym} 2020 2130 0 1 {name=l392 lab=tb0}
C {lab_pin.sym} 2020 2100 0 1 {name=l393 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2300 0 0 {name=MLI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2270 0 1 {name=l394 lab=tb0}
C {lab_pin.sym} 1980 2300 0 0 {name=l395 lab=trim0}
C {lab_pin.sym} 2020 2330 0 1 {name=l396 lab=foot}
C {lab_pin.sym} 2020 2300 0 1 {name=l397 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 2100 0 0 {name=MLA0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 2070 0 1 {name=l398 lab=vdd}
C {lab_pin.sym} 2130 2100 0 0 {name=l399 lab=h0}
C {lab_pin.sym} 2170 2130 0 1 {name=l400 lab=g0}
C {lab_pin.sym} 2170 2100 0 1 {name=l401 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 2300 0 0 {name=MLA0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 2270 0 1 {name=l402 lab=g0}
C {lab_pin.sym} 2130 2300 0 0 {name=l403 lab=trim0}
C {lab_pin.sym} 2170 2330 0 1 {name=l404 lab=foot}
C {lab_pin.sym} 2170 2300 0 1 {name=l405 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2100 0 0 {name=MLB0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2070 0 1 {name=l406 lab=vdd}
C {lab_pin.sym} 2280 2100 0 0 {name=l407 lab=g0}
C {lab_pin.sym} 2320 2130 0 1 {name=l408 lab=h0}
C {lab_pin.sym} 2320 2100 0 1 {name=l409 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2300 0 0 {name=MLB0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2270 0 1 {name=l410 lab=h0}
C {lab_pin.sym} 2280 2300 0 0 {name=l411 lab=tb0}
C {lab_pin.sym} 2320 2330 0 1 {name=l412 lab=foot}
C {lab_pin.sym} 2320 2300 0 1 {name=l413 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 1900 0 0 {name=MLG0P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 1870 0 1 {name=l414 lab=vdd}
C {lab_pin.sym} 2130 1900 0 0 {name=l415 lab=pd_b}
C {lab_pin.sym} 2170 1930 0 1 {name=l416 lab=g0}
C {lab_pin.sym} 2170 1900 0 1 {name=l417 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1900 0 0 {name=MLH0P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1870 0 1 {name=l418 lab=vdd}
C {lab_pin.sym} 2280 1900 0 0 {name=l419 lab=pd_b}
C {lab_pin.sym} 2320 1930 0 1 {name=l420 lab=h0}
C {lab_pin.sym} 2320 1900 0 1 {name=l421 lab=vdd}
T {level shifter foot, open and pulled to vdd in power-down} 2500 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2300 0 0 {name=MLF l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 2270 0 1 {name=l422 lab=foot}
C {lab_pin.sym} 2480 2300 0 0 {name=l423 lab=pd_b}
C {lab_pin.sym} 2520 2330 0 1 {name=l424 lab=vss}
C {lab_pin.sym} 2520 2300 0 1 {name=l425 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2100 0 0 {name=MLFP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2070 0 1 {name=l426 lab=vdd}
C {lab_pin.sym} 2480 2100 0 0 {name=l427 lab=pd_b}
C {lab_pin.sym} 2520 2130 0 1 {name=l428 lab=foot}
C {lab_pin.sym} 2520 2100 0 1 {name=l429 lab=vdd}
