v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 -400 0 1 {name=p0 lab=vdda}
C {iopin.sym} -40 100 0 1 {name=p1 lab=vssa}
C {opin.sym} 1160 -200 0 0 {name=p2 lab=ibias_wlr}
C {opin.sym} 1560 -200 0 0 {name=p3 lab=ibias_amp}
C {opin.sym} 1360 -200 0 0 {name=p4 lab=ibias_slope}
C {opin.sym} 1760 -200 0 0 {name=p5 lab=ibias_cmp}
C {opin.sym} 1960 -200 0 0 {name=p6 lab=ibias_pre}
C {opin.sym} 3000 -80 0 0 {name=p7 lab=vrst}
C {opin.sym} 3820 -120 0 0 {name=p8 lab=vdump}
T {BIAS GENERATOR} -200 -540 0 0 0.5 0.5 {}
N -40 -400 3490 -400 {lab=vdda}
N -40 100 3740 100 {lab=vssa}
T {CONSTANT-GM CORE} 400 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -60 0 1 {name=MN1 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -60 0 0 {name=l1 lab=vssa}
T {unit device, W/L 4 keeps it
in weak inversion at 120 nA} 210 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=MN2 w=64u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -60 0 1 {name=l2 lab=vssa}
T {eight units: I = n phiT ln(8) / R} 790 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 40 0 0 {name=R1 w=0.5e-6 l=1200e-6 m=1 b=0 model=rppd body=vssa spiceprefix=X}
T {rppd, about 620 kOhm, sets 120 nA:
under half of rhigh's corner spread
and a tenth of its temperature coefficient} 890 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MP1 w=8u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -300 0 1 {name=l3 lab=vdda}
T {diode of the mirror row: every copy
is 16 um long at its own W/L, 128 um2 a
unit against mismatch and flicker noise} 790 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 1 {name=MP2 w=8u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -300 0 0 {name=l4 lab=vdda}
T {feeds MN1, equal to MP1} 230 -330 0 0 0.2 0.2 {}
N 440 -400 440 -330 {lab=vdda}
N 720 -400 720 -330 {lab=vdda}
N 480 -300 620 -300 {lab=pb}
N 620 -300 680 -300 {lab=pb}
N 620 -300 620 -250 {lab=pb}
N 620 -250 720 -250 {lab=pb}
N 620 -250 620 -230 {lab=pb}
N 720 -270 720 -250 {lab=pb}
N 720 -250 720 -90 {lab=pb}
C {lab_wire.sym} 560 -300 0 0 {name=l5 lab=pb}
N 440 -270 440 -150 {lab=nb}
N 440 -150 440 -120 {lab=nb}
N 440 -120 440 -90 {lab=nb}
N 440 -120 620 -120 {lab=nb}
N 620 -170 620 -120 {lab=nb}
N 620 -120 620 -60 {lab=nb}
N 480 -60 620 -60 {lab=nb}
N 620 -60 680 -60 {lab=nb}
C {lab_wire.sym} 400 -150 0 0 {name=l6 lab=nb}
N 440 -30 440 100 {lab=vssa}
N 720 -30 720 10 {lab=nsrc}
C {lab_wire.sym} 720 0 0 0 {name=l7 lab=nsrc}
N 720 70 720 100 {lab=vssa}
T {START-UP} -200 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -300 0 0 {name=MS1 w=0.15u l=50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=vssa}
C {lab_pin.sym} 60 -300 0 1 {name=l9 lab=vdda}
T {always-on weak pull-up, tens of nA} 80 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -150 0 1 {name=MS2 w=32u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -150 0 0 {name=l10 lab=vssa}
T {four MN1 units outrun MS1
once the core runs} -200 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MS3 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -200 0 1 {name=l11 lab=vssa}
T {kicks the core out
of its zero-current
state} 452 -190 0 0 0.2 0.2 {}
N 60 -400 60 -330 {lab=vdda}
N 60 -270 60 -200 {lab=sx}
N 60 -200 60 -180 {lab=sx}
N 60 -200 580 -200 {lab=sx}
C {lab_wire.sym} 60 -230 0 0 {name=l12 lab=sx}
N 60 -120 60 100 {lab=vssa}
N 100 -150 440 -150 {lab=nb}
T {OUTPUT MIRRORS} 1060 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MP3 w=8u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 1120 -300 0 1 {name=l14 lab=vdda}
T {WLR tail reference, 1:1;
the pair with MP4 holds alpha} 1100 -175 0 0 0.2 0.2 {}
N 1120 -400 1120 -330 {lab=vdda}
N 1120 -270 1120 -200 {lab=ibias_wlr}
N 1120 -200 1160 -200 {lab=ibias_wlr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MP4 w=8.84u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l15 lab=pb}
C {lab_pin.sym} 1320 -300 0 1 {name=l16 lab=vdda}
T {slope reference, 1.105 times
the WLR tail: centres the span
between slow_cold and fast_hot} 1300 -175 0 0 0.2 0.2 {}
N 1320 -400 1320 -330 {lab=vdda}
N 1320 -270 1320 -200 {lab=ibias_slope}
N 1320 -200 1360 -200 {lab=ibias_slope}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MP5 w=16u l=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 1520 -300 0 1 {name=l18 lab=vdda}
T {integrator amplifier, 2:1} 1500 -175 0 0 0.2 0.2 {}
N 1520 -400 1520 -330 {lab=vdda}
N 1520 -270 1520 -200 {lab=ibias_amp}
N 1520 -200 1560 -200 {lab=ibias_amp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MP6 w=16u l=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -300 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 1720 -300 0 1 {name=l20 lab=vdda}
T {comparator, 2:1} 1700 -175 0 0 0.2 0.2 {}
N 1720 -400 1720 -330 {lab=vdda}
N 1720 -270 1720 -200 {lab=ibias_cmp}
N 1720 -200 1760 -200 {lab=ibias_cmp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=MP11 w=8u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -300 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 1920 -300 0 1 {name=l22 lab=vdda}
T {precharge buffer, 1:1} 1900 -175 0 0 0.2 0.2 {}
N 1920 -400 1920 -330 {lab=vdda}
N 1920 -270 1920 -200 {lab=ibias_pre}
N 1920 -200 1960 -200 {lab=ibias_pre}
T {VRST} 2300 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -300 0 0 {name=MP7 w=8u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -300 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 2400 -300 0 1 {name=l24 lab=vdda}
T {120 nA into the vrst diode} 2470 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -120 0 1 {name=R3 w=0.5e-6 l=3160e-6 m=1 b=0 model=rppd body=vssa spiceprefix=X}
T {PTAT drop, about 2.4 times the core's:
cancels the diode's fall with temperature.
rppd like R1 keeps their ratio
at every corner} 2385 -235 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 0 0 1 {name=MN3 w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 0 0 0 {name=l25 lab=vssa}
T {weak-inversion diode,
the CTAT part of vrst} 2300 -20 0 1 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2580 -200 0 0 {name=R2 w=0.5e-6 l=20e-6 m=1 b=0 model=rhigh body=vssa spiceprefix=X}
T {isolates vrst from kicks,
60 kOhm with C1} 2600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -80 0 0 {name=C1 w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
T {1.35 pF holds vrst
during switching} 2810 -110 0 0 0.2 0.2 {}
N 2400 -400 2400 -330 {lab=vdda}
N 2400 -270 2400 -250 {lab=vrst_d}
N 2400 -250 2400 -150 {lab=vrst_d}
N 2400 -250 2580 -250 {lab=vrst_d}
N 2580 -250 2580 -230 {lab=vrst_d}
C {lab_wire.sym} 2500 -250 0 0 {name=l26 lab=vrst_d}
N 2400 -90 2400 -60 {lab=vrst_n}
N 2400 -60 2400 -30 {lab=vrst_n}
N 2400 -60 2460 -60 {lab=vrst_n}
N 2460 -60 2460 0 {lab=vrst_n}
N 2460 0 2440 0 {lab=vrst_n}
C {lab_wire.sym} 2460 -30 0 1 {name=l27 lab=vrst_n}
N 2400 30 2400 100 {lab=vssa}
N 2580 -170 2580 -140 {lab=vrst}
N 2580 -140 2700 -140 {lab=vrst}
N 2700 -140 2700 -110 {lab=vrst}
N 2700 -140 3000 -140 {lab=vrst}
N 3000 -140 3000 -80 {lab=vrst}
N 3000 -140 3320 -140 {lab=vrst}
N 3320 -140 3320 -180 {lab=vrst}
N 3320 -180 3360 -180 {lab=vrst}
N 2700 -50 2700 100 {lab=vssa}
T {VDUMP BUFFER} 3300 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3470 -300 0 0 {name=MP8 w=24u l=16u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3450 -300 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 3490 -300 0 1 {name=l29 lab=vdda}
T {360 nA tail, sinks or sources
the steered currents} 3560 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 -180 0 0 {name=MP9 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 -180 0 1 {name=l30 lab=vdda}
T {input on vrst} 3250 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -180 0 1 {name=MP10 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -180 0 0 {name=l31 lab=vdda}
T {input on vdump,
unity-gain follower} 3680 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 -60 0 1 {name=MN4 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 -60 0 0 {name=l32 lab=vssa}
T {mirror diode} 3420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 -60 0 0 {name=MN5 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 -60 0 1 {name=l33 lab=vssa}
T {mirror output} 3595 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3740 -60 0 0 {name=C2 w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
T {1.35 pF: dominant pole
of the follower} 3850 -80 0 0 0.2 0.2 {}
N 3490 -400 3490 -330 {lab=vdda}
N 3490 -270 3490 -240 {lab=dtail}
N 3400 -240 3490 -240 {lab=dtail}
N 3490 -240 3580 -240 {lab=dtail}
N 3400 -240 3400 -210 {lab=dtail}
N 3580 -240 3580 -210 {lab=dtail}
C {lab_wire.sym} 3450 -240 0 0 {name=l34 lab=dtail}
N 3400 -150 3400 -120 {lab=dmir}
N 3400 -120 3400 -90 {lab=dmir}
N 3400 -120 3490 -120 {lab=dmir}
N 3490 -120 3490 -60 {lab=dmir}
N 3440 -60 3490 -60 {lab=dmir}
N 3490 -60 3540 -60 {lab=dmir}
C {lab_wire.sym} 3460 -120 0 0 {name=l35 lab=dmir}
N 3580 -150 3580 -120 {lab=vdump}
N 3580 -120 3580 -90 {lab=vdump}
N 3580 -120 3660 -120 {lab=vdump}
N 3660 -120 3660 -180 {lab=vdump}
N 3660 -180 3620 -180 {lab=vdump}
N 3660 -120 3740 -120 {lab=vdump}
N 3740 -120 3740 -90 {lab=vdump}
N 3740 -120 3820 -120 {lab=vdump}
N 3400 -30 3400 100 {lab=vssa}
N 3580 -30 3580 100 {lab=vssa}
N 3740 -30 3740 100 {lab=vssa}
