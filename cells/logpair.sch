v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOG PAIR} 40 -460 0 0 0.3 0.3 {}
C {iopin.sym} 40 -360 0 1 {name=p1 lab=vdda}
C {iopin.sym} 40 -80 0 1 {name=p2 lab=vin}
C {iopin.sym} 960 -80 0 0 {name=p3 lab=vref}
N 40 -360 600 -360 {lab=vdda}
T {INPUT DIODE} 300 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -280 0 0 {name=M1 l=0.5u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {upper segment: 0.5 um keeps the halo threshold,
one 40 um finger keeps the wide-device threshold,
stack W/L 40 gives IC 0.2 to 0.3 at 2 uA} 40 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -280 0 1 {name=l1 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -160 0 0 {name=M2 l=0.5u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lower segment, same size: two in series
give 40 um2 for matching} 40 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -160 0 1 {name=l2 lab=vdda}
N 400 -360 400 -310 {lab=vdda}
N 400 -250 400 -190 {lab=vin_mid}
C {lab_wire.sym} 400 -220 0 0 {name=l3 lab=vin_mid}
N 360 -280 320 -280 {lab=vin}
N 320 -280 320 -80 {lab=vin}
N 360 -160 320 -160 {lab=vin}
N 400 -130 400 -80 {lab=vin}
N 40 -80 400 -80 {lab=vin}
T {REFERENCE DIODE} 610 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -280 0 1 {name=M3 l=0.5u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal to M1, the pair cancels I0} 700 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -280 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -160 0 1 {name=M4 l=0.5u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal to M2} 700 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -160 0 0 {name=l5 lab=vdda}
N 600 -360 600 -310 {lab=vdda}
N 600 -250 600 -190 {lab=vref_mid}
C {lab_wire.sym} 600 -220 0 1 {name=l6 lab=vref_mid}
N 640 -280 680 -280 {lab=vref}
N 680 -280 680 -80 {lab=vref}
N 640 -160 680 -160 {lab=vref}
N 600 -130 600 -80 {lab=vref}
N 600 -80 960 -80 {lab=vref}
