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
L 4 100 -160 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdda dir=inout}
L 4 0 -180 0 -160 {}
T {vdda} 5 -157.5 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vssa dir=inout}
L 4 0 140 0 160 {}
T {vssa} 5 122.5 0 0 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=vin dir=inout}
L 4 -120 -140 -100 -140 {}
T {vin} -95 -145 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=vref dir=inout}
L 4 -120 -120 -100 -120 {}
T {vref} -95 -125 0 0 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=inp dir=inout}
L 4 100 -140 120 -140 {}
T {inp} 95 -145 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=inn dir=inout}
L 4 100 -120 120 -120 {}
T {inn} 95 -125 0 1 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=gm_out dir=inout}
L 4 -120 -100 -100 -100 {}
T {gm_out} -95 -105 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=naz dir=inout}
L 4 100 -100 120 -100 {}
T {naz} 95 -105 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=vsum dir=inout}
L 4 100 -80 120 -80 {}
T {vsum} 95 -85 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vdump dir=inout}
L 4 100 -60 120 -60 {}
T {vdump} 95 -65 0 1 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=sel_in dir=in}
L 4 -120 -60 -100 -60 {}
T {sel_in} -95 -65 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=sel_in_b dir=in}
L 4 -120 -40 -100 -40 {}
T {sel_in_b} -95 -45 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=sel_ref dir=in}
L 4 -120 -20 -100 -20 {}
T {sel_ref} -95 -25 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=sel_ref_b dir=in}
L 4 -120 0 -100 0 {}
T {sel_ref_b} -95 -5 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=az_gm dir=in}
L 4 -120 20 -100 20 {}
T {az_gm} -95 15 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=az_gm_b dir=in}
L 4 -120 40 -100 40 {}
T {az_gm_b} -95 35 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=int_gm dir=in}
L 4 -120 60 -100 60 {}
T {int_gm} -95 55 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=int_gm_b dir=in}
L 4 -120 80 -100 80 {}
T {int_gm_b} -95 75 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=park dir=in}
L 4 -120 100 -100 100 {}
T {park} -95 95 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=park_b dir=in}
L 4 -120 120 -100 120 {}
T {park_b} -95 115 0 0 0.2 0.2 {}
T {@symname} -10 20 0 0 0.3 0.3 {}
T {@name} 105 -180 0 0 0.2 0.2 {}
