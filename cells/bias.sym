v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 -100 160 100 160 {}
L 4 -100 -160 -100 160 {}
L 4 100 -160 100 160 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 100 -120 120 -120 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 100 80 120 80 {}
L 4 100 120 120 120 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdda dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vssa dir=inout}
B 5 117.5 -122.5 122.5 -117.5 {name=ibias_wlr dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=ibias_amp dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=ibias_slope dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=ibias_cmp dir=out}
B 5 117.5 37.5 122.5 42.5 {name=ibias_pre dir=out}
B 5 117.5 77.5 122.5 82.5 {name=vrst dir=out}
B 5 117.5 117.5 122.5 122.5 {name=vdump dir=out}
T {vdda} 5 -155 0 0 0.2 0.2 {}
T {vssa} 5 143 0 0 0.2 0.2 {}
T {ibias_wlr} 95 -127 0 1 0.2 0.2 {}
T {ibias_amp} 95 -87 0 1 0.2 0.2 {}
T {ibias_slope} 95 -47 0 1 0.2 0.2 {}
T {ibias_cmp} 95 -7 0 1 0.2 0.2 {}
T {ibias_pre} 95 33 0 1 0.2 0.2 {}
T {vrst} 95 73 0 1 0.2 0.2 {}
T {vdump} 95 113 0 1 0.2 0.2 {}
T {@symname} -90 -20 0 0 0.3 0.3 {}
T {@name} -90 -185 0 0 0.2 0.2 {}
