v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
L 4 0 -60 0 -40 {}
T {vdda} 5 -37.5 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vin dir=inout}
L 4 80 -10 100 -10 {}
T {vin} 75 -15 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vref dir=inout}
L 4 80 10 100 10 {}
T {vref} 75 5 0 1 0.2 0.2 {}
T {@symname} -70 -10 0 0 0.3 0.3 {}
T {@name} 85 -60 0 0 0.2 0.2 {}
