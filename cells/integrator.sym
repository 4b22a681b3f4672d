v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -180 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdda dir=inout}
L 4 0 -200 0 -180 {}
T {vdda} 5 -177.5 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vssa dir=inout}
L 4 0 100 0 120 {}
T {vssa} 5 82.5 0 0 0.2 0.2 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=vsum dir=inout}
L 4 -120 -160 -100 -160 {}
T {vsum} -95 -165 0 0 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=vout dir=out}
L 4 100 -160 120 -160 {}
T {vout} 95 -165 0 1 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=vrst dir=in}
L 4 -120 -120 -100 -120 {}
T {vrst} -95 -125 0 0 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=vdump dir=inout}
L 4 -120 -140 -100 -140 {}
T {vdump} -95 -145 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=rst dir=in}
L 4 -120 -80 -100 -80 {}
T {rst} -95 -85 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=rst_b dir=in}
L 4 -120 -60 -100 -60 {}
T {rst_b} -95 -65 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ped dir=in}
L 4 -120 -40 -100 -40 {}
T {ped} -95 -45 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ped_b dir=in}
L 4 -120 -20 -100 -20 {}
T {ped_b} -95 -25 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=deint dir=in}
L 4 -120 0 -100 0 {}
T {deint} -95 -5 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=deint_b dir=in}
L 4 -120 20 -100 20 {}
T {deint_b} -95 15 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ibias_amp dir=inout}
L 4 -120 60 -100 60 {}
T {ibias_amp} -95 55 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=ibias_slope dir=inout}
L 4 -120 80 -100 80 {}
T {ibias_slope} -95 75 0 0 0.2 0.2 {}
T {@symname} -5 -40 0 0 0.3 0.3 {}
T {@name} 105 -200 0 0 0.2 0.2 {}
