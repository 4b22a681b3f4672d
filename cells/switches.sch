v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WLR SWITCHES} 40 -520 0 0 0.3 0.3 {}
C {iopin.sym} 40 -400 0 1 {name=p0 lab=vdda}
C {iopin.sym} 40 60 0 1 {name=p1 lab=vssa}
C {iopin.sym} 40 -290 0 1 {name=p2 lab=vin}
C {iopin.sym} 40 -30 0 1 {name=p3 lab=vref}
C {iopin.sym} 700 -160 0 0 {name=p4 lab=inp}
C {iopin.sym} 1160 -130 0 0 {name=p5 lab=inn}
C {iopin.sym} 1320 -290 0 1 {name=p6 lab=gm_out}
C {iopin.sym} 3000 -110 0 0 {name=p7 lab=naz}
C {iopin.sym} 3000 -150 0 0 {name=p8 lab=vsum}
C {iopin.sym} 3000 -190 0 0 {name=p9 lab=vdump}
C {ipin.sym} 200 -240 0 0 {name=p10 lab=sel_in}
C {ipin.sym} 560 -240 0 1 {name=p11 lab=sel_in_b}
C {ipin.sym} 200 -80 0 0 {name=p12 lab=sel_ref}
C {ipin.sym} 560 -80 0 1 {name=p13 lab=sel_ref_b}
C {ipin.sym} 1420 -240 0 0 {name=p14 lab=az_gm}
C {ipin.sym} 1780 -240 0 1 {name=p15 lab=az_gm_b}
C {ipin.sym} 1960 -240 0 0 {name=p16 lab=int_gm}
C {ipin.sym} 2320 -240 0 1 {name=p17 lab=int_gm_b}
C {ipin.sym} 2500 -240 0 0 {name=p18 lab=park}
C {ipin.sym} 2860 -240 0 1 {name=p19 lab=park_b}
N 40 -400 860 -400 {lab=vdda}
N 40 60 1100 60 {lab=vssa}
T {INPUT SELECT} 160 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -240 2 1 {name=MN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small: the WLR gate draws no current,
charge matters} 160 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -240 0 1 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -240 0 1 {name=MP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half keeps the gate on
near vdda at 2 nA} 420 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -240 0 0 {name=l8 lab=vdda}
N 200 -240 260 -240 {lab=sel_in}
N 500 -240 560 -240 {lab=sel_in_b}
N 40 -290 460 -290 {lab=vin}
N 300 -270 300 -290 {lab=vin}
N 460 -270 460 -290 {lab=vin}
N 300 -210 300 -160 {lab=inp}
N 460 -210 460 -160 {lab=inp}
N 300 -160 700 -160 {lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -80 0 0 {name=MN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the vin gate} 200 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -80 0 1 {name=l12 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -80 2 0 {name=MP2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as the vin gate} 420 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -80 0 0 {name=l16 lab=vdda}
N 200 -80 260 -80 {lab=sel_ref}
N 500 -80 560 -80 {lab=sel_ref_b}
N 300 -110 300 -160 {lab=inp}
N 460 -110 460 -160 {lab=inp}
N 40 -30 1060 -30 {lab=vref}
N 300 -50 300 -30 {lab=vref}
N 460 -50 460 -30 {lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -80 0 0 {name=MN3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always on: matches
the inp path} 760 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -80 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -80 2 0 {name=MP3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {always on: matches
the inp path} 960 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -80 0 0 {name=l24 lab=vdda}
N 860 -80 860 -400 {lab=vdda}
N 1100 -80 1100 60 {lab=vssa}
N 900 -110 900 -130 {lab=inn}
N 1060 -110 1060 -130 {lab=inn}
N 900 -130 1160 -130 {lab=inn}
N 900 -50 900 -30 {lab=vref}
N 1060 -50 1060 -30 {lab=vref}
T {WLR OUTPUT STEERING} 1320 -460 0 0 0.3 0.3 {}
N 1320 -290 2760 -290 {lab=gm_out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -240 0 0 {name=MN4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum charge onto C_AZ
when it opens} 1400 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -240 0 1 {name=l28 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -240 2 0 {name=MP4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complementary half cancels
most of the charge} 1660 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -240 0 0 {name=l32 lab=vdda}
N 1420 -240 1480 -240 {lab=az_gm}
N 1720 -240 1780 -240 {lab=az_gm_b}
N 1520 -270 1520 -290 {lab=gm_out}
N 1680 -270 1680 -290 {lab=gm_out}
N 1520 -210 1520 -110 {lab=naz}
N 1680 -210 1680 -110 {lab=naz}
N 1520 -110 3000 -110 {lab=naz}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -240 0 0 {name=MN5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {to the summing node
in integration} 1940 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 -240 0 1 {name=l36 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -240 2 0 {name=MP5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complementary half} 2200 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -240 0 0 {name=l40 lab=vdda}
N 1960 -240 2020 -240 {lab=int_gm}
N 2260 -240 2320 -240 {lab=int_gm_b}
N 2060 -270 2060 -290 {lab=gm_out}
N 2220 -270 2220 -290 {lab=gm_out}
N 2060 -210 2060 -150 {lab=vsum}
N 2220 -210 2220 -150 {lab=vsum}
N 2060 -150 3000 -150 {lab=vsum}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -240 0 0 {name=MN6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parks the WLR on vdump} 2480 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 -240 0 1 {name=l44 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -240 2 0 {name=MP6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complementary half} 2740 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2760 -240 0 0 {name=l48 lab=vdda}
N 2500 -240 2560 -240 {lab=park}
N 2800 -240 2860 -240 {lab=park_b}
N 2600 -270 2600 -290 {lab=gm_out}
N 2760 -270 2760 -290 {lab=gm_out}
N 2600 -210 2600 -190 {lab=vdump}
N 2760 -210 2760 -190 {lab=vdump}
N 2600 -190 3000 -190 {lab=vdump}
