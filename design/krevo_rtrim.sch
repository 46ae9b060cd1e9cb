v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Krevo trim array} -420 -560 0 0 0.5 0.5 {}
T {Written by design/krevo_rtrim.tcl. Edit the script and run it again, not this file.
R0 is 8 segments of 109u, Ru is one 9.64u unit, all 1u wide rsil.
A higher code shorts more of the array and raises the current.} -420 -500 0 0 0.25 0.25 {}
C {iopin.sym} -380 -360 0 0 {name=p1 lab=rs}
C {iopin.sym} -380 -330 0 0 {name=p2 lab=rb}
C {iopin.sym} -380 -300 0 0 {name=p3 lab=vss}
C {ipin.sym} -380 -270 0 0 {name=p4 lab=trim4}
C {ipin.sym} -380 -240 0 0 {name=p5 lab=trim3}
C {ipin.sym} -380 -210 0 0 {name=p6 lab=trim2}
C {ipin.sym} -380 -180 0 0 {name=p7 lab=trim1}
C {ipin.sym} -380 -150 0 0 {name=p8 lab=trim0}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RB0 w=1u l=109u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l9 lab=rs}
C {lab_pin.sym} 0 30 0 1 {name=l10 lab=r0_0}
C {sg13g2_pr/rsil.sym} 100 0 0 0 {name=RB1 w=1u l=109u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 1 {name=l11 lab=r0_0}
C {lab_pin.sym} 100 30 0 1 {name=l12 lab=r0_1}
C {sg13g2_pr/rsil.sym} 200 0 0 0 {name=RB2 w=1u l=109u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l13 lab=r0_1}
C {lab_pin.sym} 200 30 0 1 {name=l14 lab=r0_2}
C {sg13g2_pr/rsil.sym} 300 0 0 0 {name=RB3 w=1u l=109u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l15 lab=r0_2}
C {lab_pin.sym} 300 30 0 1 {name=l16 lab=r0_3}
C {sg13g2_pr/rsil.sym} 400 0 0 0 {name=RB4 w=1u l=109u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l17 lab=r0_3}
C {lab_pin.sym} 400 30 0 1 {name=l18 lab=r0_4}
C {sg13g2_pr/rsil.sym} 500 0 0 0 {name=RB5 w=1u l=109u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l19 lab=r0_4}
C {lab_pin.sym} 500 30 0 1 {name=l20 lab=r0_5}
C {sg13g2_pr/rsil.sym} 600 0 0 0 {name=RB6 w=1u l=109u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l21 lab=r0_5}
C {lab_pin.sym} 600 30 0 1 {name=l22 lab=r0_6}
C {sg13g2_pr/rsil.sym} 700 0 0 0 {name=RB7 w=1u l=109u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l23 lab=r0_6}
C {lab_pin.sym} 700 30 0 1 {name=l24 lab=s4}
T {R0} 0 -80 0 0 0.2 0.2 {}
T {trim4: 16 Ru} 0 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=RU4_0 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l25 lab=s4}
C {lab_pin.sym} 0 330 0 1 {name=l26 lab=u4_0}
C {sg13g2_pr/rsil.sym} 100 300 0 0 {name=RU4_1 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 1 {name=l27 lab=u4_0}
C {lab_pin.sym} 100 330 0 1 {name=l28 lab=u4_1}
C {sg13g2_pr/rsil.sym} 200 300 0 0 {name=RU4_2 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 1 {name=l29 lab=u4_1}
C {lab_pin.sym} 200 330 0 1 {name=l30 lab=u4_2}
C {sg13g2_pr/rsil.sym} 300 300 0 0 {name=RU4_3 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 1 {name=l31 lab=u4_2}
C {lab_pin.sym} 300 330 0 1 {name=l32 lab=u4_3}
C {sg13g2_pr/rsil.sym} 400 300 0 0 {name=RU4_4 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l33 lab=u4_3}
C {lab_pin.sym} 400 330 0 1 {name=l34 lab=u4_4}
C {sg13g2_pr/rsil.sym} 500 300 0 0 {name=RU4_5 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 1 {name=l35 lab=u4_4}
C {lab_pin.sym} 500 330 0 1 {name=l36 lab=u4_5}
C {sg13g2_pr/rsil.sym} 600 300 0 0 {name=RU4_6 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l37 lab=u4_5}
C {lab_pin.sym} 600 330 0 1 {name=l38 lab=u4_6}
C {sg13g2_pr/rsil.sym} 700 300 0 0 {name=RU4_7 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 270 0 1 {name=l39 lab=u4_6}
C {lab_pin.sym} 700 330 0 1 {name=l40 lab=u4_7}
C {sg13g2_pr/rsil.sym} 800 300 0 0 {name=RU4_8 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 1 {name=l41 lab=u4_7}
C {lab_pin.sym} 800 330 0 1 {name=l42 lab=u4_8}
C {sg13g2_pr/rsil.sym} 900 300 0 0 {name=RU4_9 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 1 {name=l43 lab=u4_8}
C {lab_pin.sym} 900 330 0 1 {name=l44 lab=u4_9}
C {sg13g2_pr/rsil.sym} 1000 300 0 0 {name=RU4_10 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 1 {name=l45 lab=u4_9}
C {lab_pin.sym} 1000 330 0 1 {name=l46 lab=u4_10}
C {sg13g2_pr/rsil.sym} 1100 300 0 0 {name=RU4_11 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 270 0 1 {name=l47 lab=u4_10}
C {lab_pin.sym} 1100 330 0 1 {name=l48 lab=u4_11}
C {sg13g2_pr/rsil.sym} 1200 300 0 0 {name=RU4_12 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 1 {name=l49 lab=u4_11}
C {lab_pin.sym} 1200 330 0 1 {name=l50 lab=u4_12}
C {sg13g2_pr/rsil.sym} 1300 300 0 0 {name=RU4_13 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 270 0 1 {name=l51 lab=u4_12}
C {lab_pin.sym} 1300 330 0 1 {name=l52 lab=u4_13}
C {sg13g2_pr/rsil.sym} 1400 300 0 0 {name=RU4_14 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 270 0 1 {name=l53 lab=u4_13}
C {lab_pin.sym} 1400 330 0 1 {name=l54 lab=u4_14}
C {sg13g2_pr/rsil.sym} 1500 300 0 0 {name=RU4_15 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 1 {name=l55 lab=u4_14}
C {lab_pin.sym} 1500 330 0 1 {name=l56 lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MS4 l=0.13u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l57 lab=s4}
C {lab_pin.sym} 1580 300 0 0 {name=l58 lab=trim4}
C {lab_pin.sym} 1620 330 0 1 {name=l59 lab=s3}
C {lab_pin.sym} 1620 300 0 1 {name=l60 lab=vss}
T {trim3: 8 Ru} 1800 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1800 300 0 0 {name=RU3_0 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 1 {name=l61 lab=s3}
C {lab_pin.sym} 1800 330 0 1 {name=l62 lab=u3_0}
C {sg13g2_pr/rsil.sym} 1900 300 0 0 {name=RU3_1 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 270 0 1 {name=l63 lab=u3_0}
C {lab_pin.sym} 1900 330 0 1 {name=l64 lab=u3_1}
C {sg13g2_pr/rsil.sym} 2000 300 0 0 {name=RU3_2 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 1 {name=l65 lab=u3_1}
C {lab_pin.sym} 2000 330 0 1 {name=l66 lab=u3_2}
C {sg13g2_pr/rsil.sym} 2100 300 0 0 {name=RU3_3 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 270 0 1 {name=l67 lab=u3_2}
C {lab_pin.sym} 2100 330 0 1 {name=l68 lab=u3_3}
C {sg13g2_pr/rsil.sym} 2200 300 0 0 {name=RU3_4 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 270 0 1 {name=l69 lab=u3_3}
C {lab_pin.sym} 2200 330 0 1 {name=l70 lab=u3_4}
C {sg13g2_pr/rsil.sym} 2300 300 0 0 {name=RU3_5 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 270 0 1 {name=l71 lab=u3_4}
C {lab_pin.sym} 2300 330 0 1 {name=l72 lab=u3_5}
C {sg13g2_pr/rsil.sym} 2400 300 0 0 {name=RU3_6 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 270 0 1 {name=l73 lab=u3_5}
C {lab_pin.sym} 2400 330 0 1 {name=l74 lab=u3_6}
C {sg13g2_pr/rsil.sym} 2500 300 0 0 {name=RU3_7 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 270 0 1 {name=l75 lab=u3_6}
C {lab_pin.sym} 2500 330 0 1 {name=l76 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=MS3 l=0.13u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l77 lab=s3}
C {lab_pin.sym} 2580 300 0 0 {name=l78 lab=trim3}
C {lab_pin.sym} 2620 330 0 1 {name=l79 lab=s2}
C {lab_pin.sym} 2620 300 0 1 {name=l80 lab=vss}
T {trim2: 4 Ru} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 600 0 0 {name=RU2_0 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l81 lab=s2}
C {lab_pin.sym} 0 630 0 1 {name=l82 lab=u2_0}
C {sg13g2_pr/rsil.sym} 100 600 0 0 {name=RU2_1 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 570 0 1 {name=l83 lab=u2_0}
C {lab_pin.sym} 100 630 0 1 {name=l84 lab=u2_1}
C {sg13g2_pr/rsil.sym} 200 600 0 0 {name=RU2_2 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 1 {name=l85 lab=u2_1}
C {lab_pin.sym} 200 630 0 1 {name=l86 lab=u2_2}
C {sg13g2_pr/rsil.sym} 300 600 0 0 {name=RU2_3 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 1 {name=l87 lab=u2_2}
C {lab_pin.sym} 300 630 0 1 {name=l88 lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MS2 l=0.13u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l89 lab=s2}
C {lab_pin.sym} 380 600 0 0 {name=l90 lab=trim2}
C {lab_pin.sym} 420 630 0 1 {name=l91 lab=s1}
C {lab_pin.sym} 420 600 0 1 {name=l92 lab=vss}
T {trim1: 2 Ru} 600 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 600 0 0 {name=RU1_0 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l93 lab=s1}
C {lab_pin.sym} 600 630 0 1 {name=l94 lab=u1_0}
C {sg13g2_pr/rsil.sym} 700 600 0 0 {name=RU1_1 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 570 0 1 {name=l95 lab=u1_0}
C {lab_pin.sym} 700 630 0 1 {name=l96 lab=s0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MS1 l=0.13u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l97 lab=s1}
C {lab_pin.sym} 780 600 0 0 {name=l98 lab=trim1}
C {lab_pin.sym} 820 630 0 1 {name=l99 lab=s0}
C {lab_pin.sym} 820 600 0 1 {name=l100 lab=vss}
T {trim0: 1 Ru} 1000 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 600 0 0 {name=RU0_0 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 1 {name=l101 lab=s0}
C {lab_pin.sym} 1000 630 0 1 {name=l102 lab=rb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MS0 l=0.13u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l103 lab=s0}
C {lab_pin.sym} 1080 600 0 0 {name=l104 lab=trim0}
C {lab_pin.sym} 1120 630 0 1 {name=l105 lab=rb}
C {lab_pin.sym} 1120 600 0 1 {name=l106 lab=vss}
T {dummies, both ends on vss} 0 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 900 0 0 {name=RD0 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 0 930 0 1 {name=l108 lab=vss}
C {sg13g2_pr/rsil.sym} 100 900 0 0 {name=RD1 w=1u l=9.64u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 870 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 100 930 0 1 {name=l110 lab=vss}
