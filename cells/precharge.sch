v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PRECHARGE BUFFER} 40 -400 0 0 0.3 0.3 {}
C {iopin.sym} 40 -320 0 1 {name=p1 lab=vdda}
C {iopin.sym} 40 60 0 1 {name=p2 lab=vssa}
C {ipin.sym} 40 -120 0 0 {name=p3 lab=vin}
C {iopin.sym} 1060 -90 0 0 {name=p4 lab=inp}
C {ipin.sym} 800 -40 0 0 {name=p5 lab=pre}
C {ipin.sym} 1020 -150 0 1 {name=p6 lab=pre_b}
C {iopin.sym} 40 -50 0 1 {name=p7 lab=ibias}
N 40 -320 1060 -320 {lab=vdda}
N 40 60 1060 60 {lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 1 {name=M3 w=48u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output, at the current density of M7 so both pair drains sit alike} 60 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=M4 w=48u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode, equal to M3: W/L 48 keeps Vsg low for the pair's drain at fast_hot} 440 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -260 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 420 -260 0 1 {name=l2 lab=vdda}
N 180 -320 180 -290 {lab=vdda}
N 420 -320 420 -290 {lab=vdda}
N 220 -260 360 -260 {lab=mirror}
N 360 -260 380 -260 {lab=mirror}
N 360 -260 360 -200 {lab=mirror}
N 360 -200 420 -200 {lab=mirror}
N 180 -230 180 -190 {lab=stage}
N 180 -190 180 -150 {lab=stage}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -120 0 0 {name=M1 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input on vin: 16 um2 for matching, one finger of L 2 um since gate leakage grows with L} 20 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -120 0 1 {name=M2 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {equal to M1, gate on the output} 470 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -120 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 420 -120 0 0 {name=l4 lab=vssa}
N 40 -120 140 -120 {lab=vin}
N 420 -230 420 -200 {lab=mirror}
N 420 -200 420 -150 {lab=mirror}
N 180 -190 540 -190 {lab=stage}
N 540 -190 660 -190 {lab=stage}
N 660 -190 660 -260 {lab=stage}
N 660 -260 680 -260 {lab=stage}
N 180 -90 180 -60 {lab=tail}
N 420 -90 420 -60 {lab=tail}
N 180 -60 300 -60 {lab=tail}
N 300 -60 420 -60 {lab=tail}
N 300 -60 300 -30 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=M5 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, twice ibias} 320 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 1 {name=M6 w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias diode, L 4 um for copies that hold near 0.1 V} 20 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 0 0 1 {name=l5 lab=vssa}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=vssa}
N 300 30 300 60 {lab=vssa}
N 100 30 100 60 {lab=vssa}
N 40 -50 100 -50 {lab=ibias}
N 100 -50 160 -50 {lab=ibias}
N 100 -50 100 -30 {lab=ibias}
N 160 -50 160 0 {lab=ibias}
N 140 0 160 0 {lab=ibias}
N 160 0 260 0 {lab=ibias}
C {sg13g2_pr/rhigh.sym} 570 -140 1 0 {name=R1 w=0.5e-6 l=60e-6 m=1 b=0 model=rhigh body=vssa spiceprefix=X}
T {about 2/gm of M7: a left half plane zero for margin with inp on} 480 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 -140 1 0 {name=C1 w=24e-6 l=24e-6 m=1 model=cap_cmim spiceprefix=X}
T {0.86 pF Miller: about 1 MHz of loop gain, below the mirror pole} 600 -120 0 0 0.2 0.2 {}
N 540 -190 540 -140 {lab=stage}
N 600 -140 630 -140 {lab=zero}
N 690 -140 720 -140 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -260 0 0 {name=M7 w=96u l=1u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output stage, twice M4 for twice its current: reaches vin within 0.1 V of VDDA} 740 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -260 0 1 {name=l7 lab=vdda}
N 720 -320 720 -290 {lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M8 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output sink, twice ibias} 740 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 0 0 0 {name=l8 lab=ibias}
C {lab_pin.sym} 720 0 0 1 {name=l9 lab=vssa}
N 720 30 720 60 {lab=vssa}
N 720 -230 720 -140 {lab=out}
N 720 -140 720 -100 {lab=out}
N 720 -100 720 -80 {lab=out}
N 720 -80 720 -30 {lab=out}
N 460 -120 480 -120 {lab=out}
N 480 -120 480 -80 {lab=out}
N 480 -80 720 -80 {lab=out}
N 720 -100 780 -100 {lab=out}
N 780 -100 780 -200 {lab=out}
N 780 -200 840 -200 {lab=out}
C {lab_wire.sym} 780 -160 0 0 {name=l12 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -150 0 0 {name=M9 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass gate onto inp, as small as the input switches} 800 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -150 0 1 {name=M10 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half: vin sits near VDDA at 2 nA} 880 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -150 0 1 {name=l10 lab=vssa}
C {lab_pin.sym} 940 -150 0 0 {name=l11 lab=vdda}
N 840 -200 940 -200 {lab=out}
N 840 -200 840 -180 {lab=out}
N 940 -200 940 -180 {lab=out}
N 840 -120 840 -90 {lab=inp}
N 840 -90 940 -90 {lab=inp}
N 940 -120 940 -90 {lab=inp}
N 940 -90 1060 -90 {lab=inp}
N 800 -150 800 -40 {lab=pre}
N 980 -150 1020 -150 {lab=pre_b}
