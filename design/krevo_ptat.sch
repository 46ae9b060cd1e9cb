v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Krevo PTAT output} -420 -560 0 0 0.5 0.5 {}
T {A constant-gm loop: MP1 and MP2 (1 : 16) near weak inversion, with 13 rppd units from vr to rn.
The loop current is close to n Vt ln(16) / R, and rppd drifts by only +170 ppm/K, so it follows
absolute temperature. MPO copies MP1 into the diode MNO, and the sink MO carries eight times that.
With pd high the loop runs on and the output path is cut; with pdd high the loop is clamped too.} -420 -500 0 0 0.25 0.25 {}
C {iopin.sym} -380 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -330 0 0 {name=p2 lab=vss}
C {iopin.sym} -380 -300 0 0 {name=p3 lab=vr}
C {iopin.sym} -380 -270 0 0 {name=p4 lab=vpt}
C {iopin.sym} -380 -240 0 0 {name=p5 lab=vnt}
C {iopin.sym} -380 -210 0 0 {name=p6 lab=iptat}
C {ipin.sym} -380 -180 0 0 {name=p7 lab=pd}
C {ipin.sym} -380 -150 0 0 {name=p8 lab=pd_b}
C {ipin.sym} -380 -120 0 0 {name=p9 lab=pdd}
C {ipin.sym} -380 -90 0 0 {name=p10 lab=pdd_b}
T {diode, near weak inversion at 1.25 uA} 20 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vpt}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vpt}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {sixteen units of MP1 over rppd; 1 um long to keep the vpt load small for the wake} 320 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP2 l=1u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=rn}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=vpt}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=vnt}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
T {mirror, at the W/L of the start-up sense MS} 20 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN3 l=8u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=x3}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=vnt}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {mirror diode} 320 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN4 l=8u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=x4}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=vnt}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
T {vpt to vdd in deep power-down} 620 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=pdd_b}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=vpt}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=vdd}
T {vnt to vss in deep power-down} 620 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=vnt}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=pdd}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=vss}
T {rppd, 13 units of 0.5 by 10.35 um; the length sets 10 uA at typical} 900 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -200 0 0 {name=RP0 w=0.5u l=10.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -230 0 1 {name=l25 lab=vr}
C {lab_pin.sym} 900 -170 0 1 {name=l26 lab=r1}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=RP1 w=0.5u l=10.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -230 0 1 {name=l27 lab=r1}
C {lab_pin.sym} 1000 -170 0 1 {name=l28 lab=r2}
C {sg13g2_pr/rppd.sym} 1100 -200 0 0 {name=RP2 w=0.5u l=10.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -230 0 1 {name=l29 lab=r2}
C {lab_pin.sym} 1100 -170 0 1 {name=l30 lab=r3}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=RP3 w=0.5u l=10.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 1 {name=l31 lab=r3}
C {lab_pin.sym} 1200 -170 0 1 {name=l32 lab=r4}
C {sg13g2_pr/rppd.sym} 1300 -200 0 0 {name=RP4 w=0.5u l=10.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -230 0 1 {name=l33 lab=r4}
C {lab_pin.sym} 1300 -170 0 1 {name=l34 lab=r5}
C {sg13g2_pr/rppd.sym} 1400 -200 0 0 {name=RP5 w=0.5u l=10.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -230 0 1 {name=l35 lab=r5}
C {lab_pin.sym} 1400 -170 0 1 {name=l36 lab=r6}
C {sg13g2_pr/rppd.sym} 1500 -200 0 0 {name=RP6 w=0.5u l=10.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -230 0 1 {name=l37 lab=r6}
C {lab_pin.sym} 1500 -170 0 1 {name=l38 lab=r7}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=RP7 w=0.5u l=10.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -230 0 1 {name=l39 lab=r7}
C {lab_pin.sym} 1600 -170 0 1 {name=l40 lab=r8}
C {sg13g2_pr/rppd.sym} 1700 -200 0 0 {name=RP8 w=0.5u l=10.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -230 0 1 {name=l41 lab=r8}
C {lab_pin.sym} 1700 -170 0 1 {name=l42 lab=r9}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=RP9 w=0.5u l=10.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -230 0 1 {name=l43 lab=r9}
C {lab_pin.sym} 1800 -170 0 1 {name=l44 lab=r10}
C {sg13g2_pr/rppd.sym} 1900 -200 0 0 {name=RP10 w=0.5u l=10.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -230 0 1 {name=l45 lab=r10}
C {lab_pin.sym} 1900 -170 0 1 {name=l46 lab=r11}
C {sg13g2_pr/rppd.sym} 2000 -200 0 0 {name=RP11 w=0.5u l=10.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -230 0 1 {name=l47 lab=r11}
C {lab_pin.sym} 2000 -170 0 1 {name=l48 lab=r12}
C {sg13g2_pr/rppd.sym} 2100 -200 0 0 {name=RP12 w=0.5u l=10.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -230 0 1 {name=l49 lab=r12}
C {lab_pin.sym} 2100 -170 0 1 {name=l50 lab=rn}
T {output copy of MP1} 20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPO l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l78 lab=vpt}
C {lab_pin.sym} 20 430 0 1 {name=l79 lab=yo}
C {lab_pin.sym} 20 400 0 1 {name=l80 lab=vdd}
T {cascode; vpc follows vdd, so MPO keeps its drain voltage over the supply} 1520 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MPOC l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l81 lab=po}
C {lab_pin.sym} 1480 400 0 0 {name=l82 lab=vpc}
C {lab_pin.sym} 1520 430 0 1 {name=l83 lab=vno}
C {lab_pin.sym} 1520 400 0 1 {name=l84 lab=vdd}
T {cut in power-down, above MPOC where its gate drive is larger} 320 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MSO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l85 lab=yo}
C {lab_pin.sym} 280 400 0 0 {name=l86 lab=pd}
C {lab_pin.sym} 320 430 0 1 {name=l87 lab=po}
C {lab_pin.sym} 320 400 0 1 {name=l88 lab=vdd}
T {output diode unit} 620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNO l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l89 lab=xo}
C {lab_pin.sym} 580 400 0 0 {name=l90 lab=vno}
C {lab_pin.sym} 620 430 0 1 {name=l91 lab=mr}
C {lab_pin.sym} 620 400 0 1 {name=l92 lab=vss}
T {sink, eight MNO units} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MO l=4u w=4.0u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l93 lab=no}
C {lab_pin.sym} 880 400 0 0 {name=l94 lab=vno}
C {lab_pin.sym} 920 430 0 1 {name=l95 lab=ms}
C {lab_pin.sym} 920 400 0 1 {name=l96 lab=vss}
T {self-cascode, eight MNOC units, so the sink matches the diode at 0.5 V} 1220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MOC l=1u w=4.0u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l97 lab=iptat}
C {lab_pin.sym} 1180 400 0 0 {name=l98 lab=vno}
C {lab_pin.sym} 1220 430 0 1 {name=l99 lab=no}
C {lab_pin.sym} 1220 400 0 1 {name=l100 lab=vss}
T {cascode bias copy of MP1} 20 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPB l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l102 lab=vpt}
C {lab_pin.sym} 20 730 0 1 {name=l103 lab=pb}
C {lab_pin.sym} 20 700 0 1 {name=l104 lab=vdd}
T {cut in power-down} 320 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l105 lab=pb}
C {lab_pin.sym} 280 700 0 0 {name=l106 lab=pd}
C {lab_pin.sym} 320 730 0 1 {name=l107 lab=vcn}
C {lab_pin.sym} 320 700 0 1 {name=l108 lab=vdd}
T {cascode bias diode} 620 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MNV l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l109 lab=vcn}
C {lab_pin.sym} 580 700 0 0 {name=l110 lab=vcn}
C {lab_pin.sym} 620 730 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 620 700 0 1 {name=l112 lab=vss}
T {vno to vss in power-down} 920 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MCO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l113 lab=vno}
C {lab_pin.sym} 880 700 0 0 {name=l114 lab=pd}
C {lab_pin.sym} 920 730 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 920 700 0 1 {name=l116 lab=vss}
T {copy of MNV into the MPOC bias} 1520 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MNX l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l125 lab=vpc}
C {lab_pin.sym} 1480 700 0 0 {name=l126 lab=vcn}
C {lab_pin.sym} 1520 730 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1520 700 0 1 {name=l128 lab=vss}
T {MPOC bias diode, about 0.65 V under vdd} 620 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPD l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l130 lab=vpc}
C {lab_pin.sym} 620 1030 0 1 {name=l131 lab=vpc}
C {lab_pin.sym} 620 1000 0 1 {name=l132 lab=vdd}
T {vcn to vss in power-down} 1220 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MCC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l133 lab=vcn}
C {lab_pin.sym} 1180 700 0 0 {name=l134 lab=pd}
C {lab_pin.sym} 1220 730 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l136 lab=vss}
T {self-cascode, holds MN3 at the drain of MN4 while vpt follows vdd; 8.7/3 for the supply rejection} 920 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN3C l=3u w=8.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l137 lab=vpt}
C {lab_pin.sym} 880 100 0 0 {name=l138 lab=vnt}
C {lab_pin.sym} 920 130 0 1 {name=l139 lab=x3}
C {lab_pin.sym} 920 100 0 1 {name=l140 lab=vss}
T {self-cascode of the diode, as MN3C} 1220 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN4C l=3u w=8.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l141 lab=vnt}
C {lab_pin.sym} 1180 100 0 0 {name=l142 lab=vnt}
C {lab_pin.sym} 1220 130 0 1 {name=l143 lab=x4}
C {lab_pin.sym} 1220 100 0 1 {name=l144 lab=vss}
T {foot of MO, open in power-down, 2 um long for its leakage at fast} 1820 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MSW l=2u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l145 lab=ms}
C {lab_pin.sym} 1780 400 0 0 {name=l146 lab=pd_b}
C {lab_pin.sym} 1820 430 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1820 400 0 1 {name=l148 lab=vss}
T {foot of MNO, one finger of MSW for an equal drop} 2120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MSWR l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l149 lab=mr}
C {lab_pin.sym} 2080 400 0 0 {name=l150 lab=pd_b}
C {lab_pin.sym} 2120 430 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l152 lab=vss}
T {no to vdd in power-down, so MOC blocks iptat from both ends} 1820 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1780 700 0 0 {name=l154 lab=pd_b}
C {lab_pin.sym} 1820 730 0 1 {name=l155 lab=no}
C {lab_pin.sym} 1820 700 0 1 {name=l156 lab=vdd}
T {self-cascode of the diode unit} 2420 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MNOC l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l157 lab=vno}
C {lab_pin.sym} 2380 400 0 0 {name=l158 lab=vno}
C {lab_pin.sym} 2420 430 0 1 {name=l159 lab=xo}
C {lab_pin.sym} 2420 400 0 1 {name=l160 lab=vss}
