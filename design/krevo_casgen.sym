v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -90 100 90 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vdd dir=inout}
L 4 -120 -70 -100 -70 {}
T {vdd} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vss dir=inout}
L 4 -120 -50 -100 -50 {}
T {vss} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vpg dir=in}
L 4 -120 -30 -100 -30 {}
T {vpg} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vng dir=in}
L 4 -120 -10 -100 -10 {}
T {vng} -95 -16 0 0 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=vbn dir=inout}
L 4 100 -70 120 -70 {}
T {vbn} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=vcn dir=inout}
L 4 100 -50 120 -50 {}
T {vcn} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vbp dir=inout}
L 4 100 -30 120 -30 {}
T {vbp} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=vcp dir=inout}
L 4 100 -10 120 -10 {}
T {vcp} 95 -16 0 1 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=pd dir=in}
L 4 -120 10 -100 10 {}
T {pd} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=pd_b dir=in}
L 4 -120 30 -100 30 {}
T {pd_b} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=pdd dir=in}
L 4 -120 50 -100 50 {}
T {pdd} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=pdd_b dir=in}
L 4 -120 70 -100 70 {}
T {pdd_b} -95 64 0 0 0.2 0.2 {}
T {@symname} -95 -110 0 0 0.25 0.25 {}
T {@name} -95 95 0 0 0.25 0.25 {}
