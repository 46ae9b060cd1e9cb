v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -60 100 60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vdd dir=inout}
L 4 -120 -40 -100 -40 {}
T {vdd} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vss dir=inout}
L 4 -120 -20 -100 -20 {}
T {vss} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=pd_n dir=in}
L 4 -120 0 -100 0 {}
T {pd_n} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=test_en dir=in}
L 4 -120 20 -100 20 {}
T {test_en} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=pd dir=out}
L 4 100 -40 120 -40 {}
T {pd} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=pd_b dir=out}
L 4 100 -20 120 -20 {}
T {pd_b} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=ten dir=out}
L 4 100 0 120 0 {}
T {ten} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=ten_b dir=out}
L 4 100 20 120 20 {}
T {ten_b} 95 14 0 1 0.2 0.2 {}
T {@symname} -95 -80 0 0 0.25 0.25 {}
T {@name} -95 65 0 0 0.25 0.25 {}
