v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Krevo start-up injector} -420 -560 0 0 0.5 0.5 {}
T {The pull-up charges sn, which turns on MINJ and pulls vpg down through inj.
Once the core conducts, MS (a quarter of MN4) holds sn near vss and MINJ is off.
inj is its own pin so that a bench can put an ammeter in it; the top joins it to vpg.
In power-down the pull-up is cut by its own gate and sn is clamped to vss.} -420 -500 0 0 0.25 0.25 {}
C {iopin.sym} -380 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -330 0 0 {name=p2 lab=vss}
C {iopin.sym} -380 -300 0 0 {name=p3 lab=inj}
C {ipin.sym} -380 -270 0 0 {name=p4 lab=vng}
C {ipin.sym} -380 -240 0 0 {name=p5 lab=pd}
T {Long pull-up, about 0.3 uA at typical.
It is the only current the cell draws after release.} 20 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPU l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=sn}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {sense copy, a quarter of MN4} 20 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MS l=16u w=2.175u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=sn}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vng}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {injector, L = 1 um to limit its leakage at ff and 85 C} 320 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MINJ l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l9 lab=inj}
C {lab_pin.sym} 280 100 0 0 {name=l10 lab=sn}
C {lab_pin.sym} 320 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l12 lab=vss}
T {sn clamp in power-down} 620 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MCL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l13 lab=sn}
C {lab_pin.sym} 580 100 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 620 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l16 lab=vss}
