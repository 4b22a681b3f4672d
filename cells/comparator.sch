v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vssa}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=az}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=az_b}
C {opin.sym} -200 -280 0 0 {name=p7 lab=out}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=ibias}
T {BIAS} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vssa}
T {bias diode, 240 nA at tt} 40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l4 lab=pbias}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 340 30 0 0 {name=l6 lab=vssa}
C {lab_pin.sym} 340 0 0 1 {name=l7 lab=vssa}
T {1:1 into the PMOS reference} 360 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l8 lab=vdda}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 660 30 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 660 0 0 1 {name=l11 lab=vdda}
T {PMOS reference} 680 -50 0 0 0.15 0.15 {}
T {PREAMPLIFIER} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MA0 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l12 lab=vdda}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 20 230 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l15 lab=vdda}
T {tail 3:1, 720 nA, sets the delay at slow_cold} 40 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MA1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l16 lab=tail}
C {lab_pin.sym} 300 200 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 340 230 0 0 {name=l18 lab=pa}
C {lab_pin.sym} 340 200 0 1 {name=l19 lab=vdda}
T {input pair, weak inversion, PMOS for the 0.5 V input level} 360 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=MA2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l20 lab=tail}
C {lab_pin.sym} 620 200 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 660 230 0 0 {name=l22 lab=p1}
C {lab_pin.sym} 660 200 0 1 {name=l23 lab=vdda}
T {input pair, weak inversion} 680 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MA3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l24 lab=pa}
C {lab_pin.sym} 940 200 0 0 {name=l25 lab=pa}
C {lab_pin.sym} 980 230 0 0 {name=l26 lab=vssa}
C {lab_pin.sym} 980 200 0 1 {name=l27 lab=vssa}
T {mirror load, small for speed} 1000 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MA4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l28 lab=p1}
C {lab_pin.sym} 1260 200 0 0 {name=l29 lab=pa}
C {lab_pin.sym} 1300 230 0 0 {name=l30 lab=vssa}
C {lab_pin.sym} 1300 200 0 1 {name=l31 lab=vssa}
T {mirror load, gain about 20} 1320 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MK0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l32 lab=p1}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=p1}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=pa}
C {lab_pin.sym} 20 400 0 1 {name=l35 lab=vssa}
T {clamp: p1 rises at most about 0.3 V above pa while vout is high, so g2 stays low on the gate-leakage curve} 40 350 0 0 0.15 0.15 {}
T {OUTPUT OFFSET STORAGE} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CS l=14u w=14u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l36 lab=p1}
C {lab_pin.sym} 0 630 0 0 {name=l37 lab=g2}
T {storage, 0.3 pF: the opening of az moves g2 by well under 1 mV} 40 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=MZ0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l38 lab=s2}
C {lab_pin.sym} 300 600 0 0 {name=l39 lab=az}
C {lab_pin.sym} 340 630 0 0 {name=l40 lab=mid}
C {lab_pin.sym} 340 600 0 1 {name=l41 lab=vssa}
T {az switch, outer half: s2 reaches the rails, mid is held} 360 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MZ1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l42 lab=mid}
C {lab_pin.sym} 620 600 0 0 {name=l43 lab=az}
C {lab_pin.sym} 660 630 0 0 {name=l44 lab=g2}
C {lab_pin.sym} 660 600 0 1 {name=l45 lab=vssa}
T {az switch, inner half: its gate sits 0.32 to 0.43 V below both terminals in the hold} 680 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MZ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l46 lab=g2}
C {lab_pin.sym} 940 600 0 0 {name=l47 lab=az_b}
C {lab_pin.sym} 980 630 0 0 {name=l48 lab=mid}
C {lab_pin.sym} 980 600 0 1 {name=l49 lab=vdda}
T {cancels the overlap charge of MZ1, and at twice its width leaves the residue on the late side} 1000 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=MZ2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l50 lab=mid}
C {lab_pin.sym} 1260 600 0 0 {name=l51 lab=az_b}
C {lab_pin.sym} 1300 630 0 0 {name=l52 lab=rep}
C {lab_pin.sym} 1300 600 0 1 {name=l53 lab=vssa}
T {drives mid to the replica level in the hold} 1320 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MR0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l54 lab=rep}
C {lab_pin.sym} -20 800 0 0 {name=l55 lab=rep}
C {lab_pin.sym} 20 830 0 0 {name=l56 lab=vssa}
C {lab_pin.sym} 20 800 0 1 {name=l57 lab=vssa}
T {replica of MG0 at its current density: the stored level of g2} 40 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=MR1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=l58 lab=vdda}
C {lab_pin.sym} 300 800 0 0 {name=l59 lab=pbias}
C {lab_pin.sym} 340 830 0 0 {name=l60 lab=rep}
C {lab_pin.sym} 340 800 0 1 {name=l61 lab=vdda}
T {replica current, 120 nA} 360 750 0 0 0.15 0.15 {}
T {GAIN STAGES} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MG0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l62 lab=s2}
C {lab_pin.sym} -20 1000 0 0 {name=l63 lab=g2}
C {lab_pin.sym} 20 1030 0 0 {name=l64 lab=vssa}
C {lab_pin.sym} 20 1000 0 1 {name=l65 lab=vssa}
T {second stage, self-biased in az, minimum length for a stored level near 0.4 V} 40 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1000 0 0 {name=MG1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 970 0 0 {name=l66 lab=vdda}
C {lab_pin.sym} 300 1000 0 0 {name=l67 lab=pbias}
C {lab_pin.sym} 340 1030 0 0 {name=l68 lab=s2}
C {lab_pin.sym} 340 1000 0 1 {name=l69 lab=vdda}
T {second stage load, 240 nA} 360 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 1000 0 0 {name=C3 l=7u w=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 640 970 0 0 {name=l70 lab=s2}
C {lab_pin.sym} 640 1030 0 0 {name=l71 lab=g3}
T {third-stage offset storage, 74 fF, the smallest MIM} 680 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=MG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l72 lab=vdda}
C {lab_pin.sym} 940 1000 0 0 {name=l73 lab=g3}
C {lab_pin.sym} 980 1030 0 0 {name=l74 lab=s3}
C {lab_pin.sym} 980 1000 0 1 {name=l75 lab=vdda}
T {third stage, PMOS: its stored level lies above that of s2, so g3 stays above ground while s2 is low in the hold. Minimum size loads s2 least} 1000 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1000 0 0 {name=MG3 l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l76 lab=s3}
C {lab_pin.sym} 1260 1000 0 0 {name=l77 lab=ibias}
C {lab_pin.sym} 1300 1030 0 0 {name=l78 lab=vssa}
C {lab_pin.sym} 1300 1000 0 1 {name=l79 lab=vssa}
T {third stage load, about 250 nA in az at tt} 1320 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MZ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l80 lab=mid3}
C {lab_pin.sym} -20 1200 0 0 {name=l81 lab=az_b}
C {lab_pin.sym} 20 1230 0 0 {name=l82 lab=s3}
C {lab_pin.sym} 20 1200 0 1 {name=l83 lab=vdda}
T {third-stage az switch, outer half: s3 reaches vdda in the hold} 40 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=MZ5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l84 lab=g3}
C {lab_pin.sym} 300 1200 0 0 {name=l85 lab=az_b}
C {lab_pin.sym} 340 1230 0 0 {name=l86 lab=mid3}
C {lab_pin.sym} 340 1200 0 1 {name=l87 lab=vdda}
T {third-stage az switch, inner half: in the hold its gate is at vdda and mid3 at ground, with g3 between them} 360 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MZ6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l88 lab=mid3}
C {lab_pin.sym} 620 1200 0 0 {name=l89 lab=az_b}
C {lab_pin.sym} 660 1230 0 0 {name=l90 lab=vssa}
C {lab_pin.sym} 660 1200 0 1 {name=l91 lab=vssa}
T {holds mid3 at ground outside az, so no leakage of MZ4 reaches g3} 680 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l92 lab=vdda}
C {lab_pin.sym} 940 1200 0 0 {name=l93 lab=s3}
C {lab_pin.sym} 980 1230 0 0 {name=l94 lab=out}
C {lab_pin.sym} 980 1200 0 1 {name=l95 lab=vdda}
T {output stage, a copy of MG2, so out switches with s3 close to its stored level} 1000 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MO0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l100 lab=out}
C {lab_pin.sym} -20 1400 0 0 {name=l101 lab=ibias}
C {lab_pin.sym} 20 1430 0 0 {name=l102 lab=vssa}
C {lab_pin.sym} 20 1400 0 1 {name=l103 lab=vssa}
T {output sink, 8/3 of the third-stage load: MO1 has about 1 V across it in az. No switch in series, because the node between two devices stalled the converter transient at the trip} 40 1350 0 0 0.15 0.15 {}
