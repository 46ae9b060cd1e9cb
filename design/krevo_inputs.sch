v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Krevo input stages} -420 -560 0 0 0.5 0.5 {}
T {pd_n and test_en arrive at vddd, up to 0.24 V below vdd. Each first stage has a long PMOS,
so its current stays small while its input is high, and it draws nothing with its input low.
The test_en stage is a NAND with pd_b, so a test_en left high draws nothing in power-down.} -420 -500 0 0 0.25 0.25 {}
C {iopin.sym} -380 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -300 0 0 {name=p3 lab=pd_n}
C {ipin.sym} -380 -270 0 0 {name=p4 lab=test_en}
C {opin.sym} -380 -240 0 0 {name=p5 lab=pd}
C {opin.sym} -380 -210 0 0 {name=p6 lab=pd_b}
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
