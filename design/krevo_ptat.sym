v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -110 100 110 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=vdd dir=inout}
L 4 -120 -90 -100 -90 {}
T {vdd} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vss dir=inout}
L 4 -120 -70 -100 -70 {}
T {vss} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vr dir=inout}
L 4 -120 -50 -100 -50 {}
T {vr} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vpt dir=inout}
L 4 -120 -30 -100 -30 {}
T {vpt} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vnt dir=inout}
L 4 -120 -10 -100 -10 {}
T {vnt} -95 -16 0 0 0.2 0.2 {}
B 5 117.5 -92.5 122.5 -87.5 {name=iptat dir=inout}
L 4 100 -90 120 -90 {}
T {iptat} 95 -96 0 1 0.2 0.2 {}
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
T {@symname} -95 -130 0 0 0.25 0.25 {}
T {@name} -95 115 0 0 0.25 0.25 {}
