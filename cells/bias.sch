v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=vdda}
C {iopin.sym} -600 -370 0 0 {name=p1 lab=vssa}
C {opin.sym} -600 -340 0 0 {name=p2 lab=ibias_wlr}
C {opin.sym} -600 -310 0 0 {name=p3 lab=ibias_amp}
C {opin.sym} -600 -280 0 0 {name=p4 lab=ibias_slope}
C {opin.sym} -600 -250 0 0 {name=p5 lab=ibias_cmp}
C {opin.sym} -600 -220 0 0 {name=p6 lab=ibias_pre}
C {opin.sym} -600 -190 0 0 {name=p7 lab=vrst}
C {opin.sym} -600 -160 0 0 {name=p8 lab=vdump}
T {CONSTANT-GM CORE} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1 lab=nb}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 420 30 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=vssa}
T {unit device, W/L 4 keeps it in weak inversion at 120 nA} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 w=64u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=nsrc}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=vssa}
T {eight units: I = n phiT ln(8) / R} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=0.5e-6 l=1200e-6 m=1 b=0 model=rppd body=vssa spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=nsrc}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=vssa}
T {rppd, about 620 kOhm, sets 120 nA: under half of rhigh's corner spread and a tenth of its temperature coefficient} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP1 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 1580 0 0 0 {name=l12 lab=pb}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 1620 0 0 1 {name=l14 lab=vdda}
T {diode of the mirror, L 4 um for output resistance} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP2 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 1980 0 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 2020 0 0 1 {name=l18 lab=vdda}
T {feeds MN1, equal to MP1} 2040 -60 0 0 0.2 0.2 {}
T {START-UP} 0 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MS1 w=0.15u l=50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=sx}
C {lab_pin.sym} 380 200 0 0 {name=l20 lab=vssa}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 420 200 0 1 {name=l22 lab=vdda}
T {always-on weak pull-up, tens of nA} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MS2 w=32u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l23 lab=sx}
C {lab_pin.sym} 780 200 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 820 230 0 0 {name=l25 lab=vssa}
C {lab_pin.sym} 820 200 0 1 {name=l26 lab=vssa}
T {four MN1 units outrun MS1 once the core runs} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MS3 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 1180 200 0 0 {name=l28 lab=sx}
C {lab_pin.sym} 1220 230 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 1220 200 0 1 {name=l30 lab=vssa}
T {kicks the core out of its zero-current state} 1240 140 0 0 0.2 0.2 {}
T {OUTPUT MIRRORS} 0 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP3 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l31 lab=ibias_wlr}
C {lab_pin.sym} 1980 200 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 2020 170 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 2020 200 0 1 {name=l34 lab=vdda}
T {WLR tail reference, 1:1} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP4 w=2.125u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=ibias_slope}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 20 370 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 20 400 0 1 {name=l38 lab=vdda}
T {slope reference, 1.0625 times the WLR tail: centres the span between slow_cold and fast_hot} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MP5 w=4u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=ibias_amp}
C {lab_pin.sym} 380 400 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 420 370 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 420 400 0 1 {name=l42 lab=vdda}
T {integrator amplifier, 2:1} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP6 w=4u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l43 lab=ibias_cmp}
C {lab_pin.sym} 780 400 0 0 {name=l44 lab=pb}
C {lab_pin.sym} 820 370 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 820 400 0 1 {name=l46 lab=vdda}
T {comparator, 2:1} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MP11 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=ibias_pre}
C {lab_pin.sym} 1180 400 0 0 {name=l84 lab=pb}
C {lab_pin.sym} 1220 370 0 0 {name=l85 lab=vdda}
C {lab_pin.sym} 1220 400 0 1 {name=l86 lab=vdda}
T {precharge buffer, 1:1} 1240 340 0 0 0.2 0.2 {}
T {VRST} 0 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MP7 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l47 lab=vrst_d}
C {lab_pin.sym} 1580 400 0 0 {name=l48 lab=pb}
C {lab_pin.sym} 1620 370 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 1620 400 0 1 {name=l50 lab=vdda}
T {120 nA into the vrst diode} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=R3 w=0.5e-6 l=3160e-6 m=1 b=0 model=rppd body=vssa spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l51 lab=vrst_d}
C {lab_pin.sym} 2000 430 0 0 {name=l52 lab=vrst_n}
T {PTAT drop, about 2.4 times the core's: cancels the diode's fall with temperature. rppd like R1 keeps their ratio at every corner} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN3 w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l53 lab=vrst_n}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=vrst_n}
C {lab_pin.sym} 20 630 0 0 {name=l55 lab=vssa}
C {lab_pin.sym} 20 600 0 1 {name=l56 lab=vssa}
T {weak-inversion diode, the CTAT part of vrst} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=R2 w=0.5e-6 l=20e-6 m=1 b=0 model=rhigh body=vssa spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l57 lab=vrst_d}
C {lab_pin.sym} 400 630 0 0 {name=l58 lab=vrst}
T {isolates vrst from kicks, 60 kOhm with C1} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C1 w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l59 lab=vrst}
C {lab_pin.sym} 800 630 0 0 {name=l60 lab=vssa}
T {1.35 pF holds vrst during switching} 840 540 0 0 0.2 0.2 {}
T {VDUMP BUFFER} 0 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MP8 w=6u l=4u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l61 lab=dtail}
C {lab_pin.sym} 1580 600 0 0 {name=l62 lab=pb}
C {lab_pin.sym} 1620 570 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 1620 600 0 1 {name=l64 lab=vdda}
T {360 nA tail, sinks or sources the steered currents} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MP9 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l65 lab=dmir}
C {lab_pin.sym} 1980 600 0 0 {name=l66 lab=vrst}
C {lab_pin.sym} 2020 570 0 0 {name=l67 lab=dtail}
C {lab_pin.sym} 2020 600 0 1 {name=l68 lab=vdda}
T {input on vrst} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP10 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l69 lab=vdump}
C {lab_pin.sym} -20 800 0 0 {name=l70 lab=vdump}
C {lab_pin.sym} 20 770 0 0 {name=l71 lab=dtail}
C {lab_pin.sym} 20 800 0 1 {name=l72 lab=vdda}
T {input on vdump, unity-gain follower} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MN4 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l73 lab=dmir}
C {lab_pin.sym} 380 800 0 0 {name=l74 lab=dmir}
C {lab_pin.sym} 420 830 0 0 {name=l75 lab=vssa}
C {lab_pin.sym} 420 800 0 1 {name=l76 lab=vssa}
T {mirror diode} 440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MN5 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l77 lab=vdump}
C {lab_pin.sym} 780 800 0 0 {name=l78 lab=dmir}
C {lab_pin.sym} 820 830 0 0 {name=l79 lab=vssa}
C {lab_pin.sym} 820 800 0 1 {name=l80 lab=vssa}
T {mirror output} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C2 w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l81 lab=vdump}
C {lab_pin.sym} 1200 830 0 0 {name=l82 lab=vssa}
T {1.35 pF: dominant pole of the follower} 1240 740 0 0 0.2 0.2 {}
