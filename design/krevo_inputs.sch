v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Krevo input stages} -420 -560 0 0 0.5 0.5 {}
T {pd_n, standby and test_en arrive at vddd, up to 0.24 V below vdd. Each first stage has a long PMOS,
so its current stays small while its input is high, and it draws nothing with its input low.
The test_en stage is a NAND with pd_b, so a test_en left high draws nothing in power-down.
pdd is high only in deep power-down (pd_n and standby low); the core, the trim array and the start-up cell take it.} -420 -500 0 0 0.25 0.25 {}
C {iopin.sym} -380 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -300 0 0 {name=p3 lab=pd_n}
C {ipin.sym} -380 -285 0 0 {name=p9 lab=standby}
C {ipin.sym} -380 -270 0 0 {name=p4 lab=test_en}
C {opin.sym} -380 -240 0 0 {name=p5 lab=pd}
C {opin.sym} -380 -210 0 0 {name=p6 lab=pd_b}
C {opin.sym} -380 -195 0 0 {name=p10 lab=pdd}
C {opin.sym} -380 -165 0 0 {name=p11 lab=pdd_b}
C {opin.sym} -380 -180 0 0 {name=p7 lab=ten}
C {opin.sym} -380 -150 0 0 {name=p8 lab=ten_b}
T {pd_n stage} 20 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MI1P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=pd_n}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=pd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=pd}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=pd_n}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=pd_b}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l13 lab=pd_b}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 220 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=vss}
T {test_en stage, NAND with pd_b} 520 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MT1P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l18 lab=test_en}
C {lab_pin.sym} 520 -170 0 1 {name=l19 lab=ten_b}
C {lab_pin.sym} 520 -200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MT2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l22 lab=pd_b}
C {lab_pin.sym} 720 -170 0 1 {name=l23 lab=ten_b}
C {lab_pin.sym} 720 -200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MT1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l25 lab=ten_b}
C {lab_pin.sym} 480 100 0 0 {name=l26 lab=test_en}
C {lab_pin.sym} 520 130 0 1 {name=l27 lab=tstack}
C {lab_pin.sym} 520 100 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MT2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l29 lab=tstack}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=pd_b}
C {lab_pin.sym} 520 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MT3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l34 lab=ten_b}
C {lab_pin.sym} 920 -170 0 1 {name=l35 lab=ten}
C {lab_pin.sym} 920 -200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MT3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l37 lab=ten}
C {lab_pin.sym} 880 100 0 0 {name=l38 lab=ten_b}
C {lab_pin.sym} 920 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l40 lab=vss}
T {standby stage, then pdd_b = NAND(pd, sb_b) and pdd} 1120 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MB1P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1080 -200 0 0 {name=l42 lab=standby}
C {lab_pin.sym} 1120 -170 0 1 {name=l43 lab=sb_b}
C {lab_pin.sym} 1120 -200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l45 lab=sb_b}
C {lab_pin.sym} 1080 100 0 0 {name=l46 lab=standby}
C {lab_pin.sym} 1120 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 100 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MD1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1280 -200 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 1320 -170 0 1 {name=l51 lab=pdd_b}
C {lab_pin.sym} 1320 -200 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MD2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l54 lab=sb_b}
C {lab_pin.sym} 1520 -170 0 1 {name=l55 lab=pdd_b}
C {lab_pin.sym} 1520 -200 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l57 lab=pdd_b}
C {lab_pin.sym} 1280 100 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 1320 130 0 1 {name=l59 lab=dstack}
C {lab_pin.sym} 1320 100 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MD2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l61 lab=dstack}
C {lab_pin.sym} 1280 300 0 0 {name=l62 lab=sb_b}
C {lab_pin.sym} 1320 330 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MD3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1680 -200 0 0 {name=l66 lab=pdd_b}
C {lab_pin.sym} 1720 -170 0 1 {name=l67 lab=pdd}
C {lab_pin.sym} 1720 -200 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MD3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l69 lab=pdd}
C {lab_pin.sym} 1680 100 0 0 {name=l70 lab=pdd_b}
C {lab_pin.sym} 1720 130 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l72 lab=vss}
