v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 0 120 0 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdda dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vssa dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=inp dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inn dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=az dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=az_b dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
B 5 -122.5 77.5 -117.5 82.5 {name=ibias dir=inout}
T {vdda} 5 -115 0 0 0.2 0.2 {}
T {vssa} 5 103 0 0 0.2 0.2 {}
T {inp} -95 -87 0 0 0.2 0.2 {}
T {inn} -95 -47 0 0 0.2 0.2 {}
T {az} -95 -7 0 0 0.2 0.2 {}
T {az_b} -95 33 0 0 0.2 0.2 {}
T {ibias} -95 73 0 0 0.2 0.2 {}
T {out} 95 -7 0 1 0.2 0.2 {}
T {@symname} -20 -60 0 0 0.3 0.3 {}
T {@name} -90 -145 0 0 0.2 0.2 {}
