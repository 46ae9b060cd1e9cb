v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -50 100 50 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vdd dir=inout}
L 4 -120 -30 -100 -30 {}
T {vdd} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vss dir=inout}
L 4 -120 -10 -100 -10 {}
T {vss} -95 -16 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=inj dir=inout}
L 4 100 -30 120 -30 {}
T {inj} 95 -36 0 1 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vng dir=in}
L 4 -120 10 -100 10 {}
T {vng} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=pd dir=in}
L 4 -120 30 -100 30 {}
T {pd} -95 24 0 0 0.2 0.2 {}
T {@symname} -95 -70 0 0 0.25 0.25 {}
T {@name} -95 55 0 0 0.25 0.25 {}
