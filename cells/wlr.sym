v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdda dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vssa dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=out dir=out}
B 5 117.5 17.5 122.5 22.5 {name=naz dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=vrst dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=ibias dir=in}
T {vdda} 5 -95 0 0 0.2 0.2 {}
T {vssa} 5 83 0 0 0.2 0.2 {}
T {inp} -95 -67 0 0 0.2 0.2 {}
T {inn} -95 -27 0 0 0.2 0.2 {}
T {vrst} -95 13 0 0 0.2 0.2 {}
T {ibias} -95 53 0 0 0.2 0.2 {}
T {out} 95 -27 0 1 0.2 0.2 {}
T {naz} 95 13 0 1 0.2 0.2 {}
T {@symname} -20 -50 0 0 0.3 0.3 {}
T {@name} -90 -125 0 0 0.2 0.2 {}
