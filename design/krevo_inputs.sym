v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -70 100 70 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vdd dir=inout}
L 4 -120 -50 -100 -50 {}
T {vdd} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vss dir=inout}
L 4 -120 -30 -100 -30 {}
T {vss} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=pd_n dir=in}
L 4 -120 -10 -100 -10 {}
T {pd_n} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=standby dir=in}
L 4 -120 10 -100 10 {}
T {standby} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=test_en dir=in}
L 4 -120 30 -100 30 {}
T {test_en} -95 24 0 0 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=pd dir=out}
L 4 100 -50 120 -50 {}
T {pd} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=pd_b dir=out}
L 4 100 -30 120 -30 {}
T {pd_b} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=pdd dir=out}
L 4 100 -10 120 -10 {}
T {pdd} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=pdd_b dir=out}
L 4 100 10 120 10 {}
T {pdd_b} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=ten dir=out}
L 4 100 30 120 30 {}
T {ten} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=ten_b dir=out}
L 4 100 50 120 50 {}
T {ten_b} 95 44 0 1 0.2 0.2 {}
T {@symname} -95 -90 0 0 0.25 0.25 {}
T {@name} -95 75 0 0 0.25 0.25 {}
