v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Krevo constant-gm core} -420 -560 0 0 0.5 0.5 {}
T {M1 and M2A..D: gm/Id 15 at 10 uA, where the current's temperature slope crosses zero.
L = 4 um for supply rejection; M2 is four M1 units (K = 4).} -420 -500 0 0 0.25 0.25 {}
T {M3, M4: gm/Id 10, L = 2 um, 1 um fingers to match the tables.
The loop is closed at the top level (vpgm = vpg); the loop bench splits it.} -420 -450 0 0 0.25 0.25 {}
C {iopin.sym} -380 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -330 0 0 {name=p2 lab=vss}
C {iopin.sym} -380 -300 0 0 {name=p3 lab=vpg}
C {ipin.sym} -380 -270 0 0 {name=p4 lab=vpgm}
C {iopin.sym} -380 -240 0 0 {name=p5 lab=vng}
C {iopin.sym} -380 -210 0 0 {name=p6 lab=rs}
C {iopin.sym} -380 -180 0 0 {name=p7 lab=rb}
C {ipin.sym} -380 -150 0 0 {name=p8 lab=pd}
C {ipin.sym} -380 -120 0 0 {name=p9 lab=pd_b}
T {mirror copy into M1} 20 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=2u w=13.35u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vpgm}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vng}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {mirror diode} 320 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M4 l=2u w=13.35u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=vpg}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=vpg}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
T {unit diode} 20 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=4u w=23.3u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=vng}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=vng}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {four units over the trim array} 320 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2A l=4u w=23.3u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=vpg}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=vng}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=rs}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M2B l=4u w=23.3u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l17 lab=vpg}
C {lab_pin.sym} 480 100 0 0 {name=l18 lab=vng}
C {lab_pin.sym} 520 130 0 1 {name=l19 lab=rs}
C {lab_pin.sym} 520 100 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M2C l=4u w=23.3u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l21 lab=vpg}
C {lab_pin.sym} 680 100 0 0 {name=l22 lab=vng}
C {lab_pin.sym} 720 130 0 1 {name=l23 lab=rs}
C {lab_pin.sym} 720 100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M2D l=4u w=23.3u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l25 lab=vpg}
C {lab_pin.sym} 880 100 0 0 {name=l26 lab=vng}
C {lab_pin.sym} 920 130 0 1 {name=l27 lab=rs}
C {lab_pin.sym} 920 100 0 1 {name=l28 lab=vss}
T {vpg to vdd in power-down} 1120 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1080 -200 0 0 {name=l30 lab=pd_b}
C {lab_pin.sym} 1120 -170 0 1 {name=l31 lab=vpg}
C {lab_pin.sym} 1120 -200 0 1 {name=l32 lab=vdd}
T {vng to vss in power-down} 1120 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l33 lab=vng}
C {lab_pin.sym} 1080 100 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 1120 130 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1120 100 0 1 {name=l36 lab=vss}
T {Foot of the trim array, opened in power-down.
At ff and 85 C the M2 pair leaks about 0.4 uA with its gate
clamped, so its source path is cut instead. About 3 Ohm on.} 1320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MF l=0.13u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l37 lab=rb}
C {lab_pin.sym} 1280 100 0 0 {name=l38 lab=pd_b}
C {lab_pin.sym} 1320 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l40 lab=vss}
T {estimated wire loads} 1500 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -200 0 0 {name=C1 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 1 {name=l41 lab=vpg}
C {lab_pin.sym} 1500 -170 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -200 0 0 {name=C2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 1 {name=l43 lab=vng}
C {lab_pin.sym} 1600 -170 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -200 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 1 {name=l45 lab=rs}
C {lab_pin.sym} 1700 -170 0 1 {name=l46 lab=vss}
