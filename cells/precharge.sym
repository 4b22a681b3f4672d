v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
L 4 0 -80 0 -60 {}
T {vdda} 5 -57.5 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vssa dir=inout}
L 4 0 60 0 80 {}
T {vssa} 5 42.5 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vin dir=in}
L 4 -100 -30 -80 -30 {}
T {vin} -75 -35 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=inp dir=inout}
L 4 80 0 100 0 {}
T {inp} 75 -5 0 1 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=pre dir=in}
L 4 -100 -10 -80 -10 {}
T {pre} -75 -15 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=pre_b dir=in}
L 4 -100 10 -80 10 {}
T {pre_b} -75 5 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ibias dir=inout}
L 4 -100 30 -80 30 {}
T {ibias} -75 25 0 0 0.2 0.2 {}
T {@symname} -40 -22.5 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
