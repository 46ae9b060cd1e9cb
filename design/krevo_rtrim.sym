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
B 5 117.5 -52.5 122.5 -47.5 {name=rs dir=inout}
L 4 100 -50 120 -50 {}
T {rs} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vdd dir=inout}
L 4 100 -30 120 -30 {}
T {vdd} 95 -36 0 1 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vss dir=inout}
L 4 -120 50 -100 50 {}
T {vss} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=trim4 dir=in}
L 4 -120 -50 -100 -50 {}
T {trim4} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=trim3 dir=in}
L 4 -120 -30 -100 -30 {}
T {trim3} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=trim2 dir=in}
L 4 -120 -10 -100 -10 {}
T {trim2} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=trim1 dir=in}
L 4 -120 10 -100 10 {}
T {trim1} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=trim0 dir=in}
L 4 -120 30 -100 30 {}
T {trim0} -95 24 0 0 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=pd_b dir=in}
L 4 100 30 120 30 {}
T {pd_b} 95 24 0 1 0.2 0.2 {}
T {@symname} -95 -90 0 0 0.25 0.25 {}
T {@name} -95 75 0 0 0.25 0.25 {}
