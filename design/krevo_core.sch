v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Krevo constant-gm core} -420 -560 0 0 0.5 0.5 {}
T {PMOS pair MP1 : MP2 = 1 : 16 in weak inversion, with the trim array from vdd to rs.
The NMOS mirror runs long, because MN3 takes the supply step on its drain.
The loop is closed at the top level (vpgm = vpg); the loop bench splits it.} -420 -500 0 0 0.25 0.25 {}
C {iopin.sym} -380 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -330 0 0 {name=p2 lab=vss}
C {iopin.sym} -380 -300 0 0 {name=p3 lab=vpg}
C {ipin.sym} -380 -270 0 0 {name=p4 lab=vpgm}
C {iopin.sym} -380 -240 0 0 {name=p5 lab=vng}
C {iopin.sym} -380 -210 0 0 {name=p6 lab=rs}
C {ipin.sym} -380 -180 0 0 {name=p7 lab=pd}
C {ipin.sym} -380 -150 0 0 {name=p8 lab=pd_b}
T {unit diode} 20 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=2u w=63.4u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vpg}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vpg}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {sixteen units under the trim array} 320 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP2 l=2u w=1014.4u ng=160 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=rs}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=vpgm}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=vng}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
T {mirror, takes the supply step; fingers of 1.45 um as the output copy MNK} 20 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN3 l=16u w=8.7u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=vpg}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=vng}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {mirror diode} 320 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN4 l=16u w=8.7u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=vng}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=vng}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
T {vpg to vdd in power-down} 620 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=pd_b}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=vpg}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=vdd}
T {vng to vss in power-down} 620 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=vng}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=vss}
