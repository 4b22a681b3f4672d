v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 -440 0 1 {name=p1 lab=vdda}
C {iopin.sym} -40 140 0 1 {name=p2 lab=vssa}
C {ipin.sym} 420 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} 900 -220 0 1 {name=p4 lab=inn}
C {ipin.sym} 1480 -170 0 0 {name=p5 lab=az}
C {ipin.sym} 1990 -60 0 0 {name=p6 lab=az_b}
C {opin.sym} 2760 -60 0 0 {name=p7 lab=out}
C {iopin.sym} -40 -20 0 1 {name=p8 lab=ibias}
T {COMPARATOR} -40 -600 0 0 0.5 0.5 {}
N -40 -440 2700 -440 {lab=vdda}
N -40 140 2700 140 {lab=vssa}
T {BIAS} -40 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 40 0 1 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 40 0 0 {name=l0 lab=vssa}
T {bias diode, 350 nA at tt} 110 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 40 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 40 0 1 {name=l1 lab=vssa}
T {1:1 into the PMOS reference} 290 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -340 0 1 {name=MB2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -340 0 0 {name=l2 lab=vdda}
T {PMOS reference, W/L 1 so that
every PMOS copy runs dense} 300 -420 0 0 0.15 0.15 {}
N -40 -20 100 -20 {lab=ibias}
N 100 -20 100 10 {lab=ibias}
N 100 -20 190 -20 {lab=ibias}
N 190 -20 190 40 {lab=ibias}
N 140 40 190 40 {lab=ibias}
N 190 40 240 40 {lab=ibias}
N 100 70 100 140 {lab=vssa}
N 280 70 280 140 {lab=vssa}
N 280 10 280 -280 {lab=pbias}
N 280 -280 280 -310 {lab=pbias}
N 280 -280 360 -280 {lab=pbias}
N 360 -280 360 -340 {lab=pbias}
N 320 -340 360 -340 {lab=pbias}
N 360 -340 640 -340 {lab=pbias}
C {lab_wire.sym} 480 -340 0 0 {name=l3 lab=pbias}
N 280 -370 280 -440 {lab=vdda}
T {PREAMPLIFIER} 440 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -340 0 0 {name=MA0 l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -340 0 1 {name=l4 lab=vdda}
T {tail 6:1, 1.9 uA at tt, sets the delay at slow_cold} 700 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=MA1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -220 0 1 {name=l5 lab=vdda}
T {input pair, weak inversion,
PMOS for the 0.5 V input level} 505 -190 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -220 0 1 {name=MA2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -220 0 0 {name=l6 lab=vdda}
T {input pair, weak inversion} 855 -185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 40 0 1 {name=MA3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 40 0 0 {name=l7 lab=vssa}
T {mirror load, short for speed} 530 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 40 0 0 {name=MA4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 40 0 1 {name=l8 lab=vssa}
T {mirror load, gain about 20, wide so that
the stored p1 spreads little under mismatch} 850 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -100 0 1 {name=MK0 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -100 0 0 {name=l9 lab=vssa}
T {clamp, sized with the tail: p1 rises
about 0.45 V above pa while vout is high,
so g2 stays below vdda and low on the
gate-leakage curve} 545 -60 0 0 0.15 0.15 {}
N 680 -440 680 -370 {lab=vdda}
N 680 -310 680 -280 {lab=tail}
N 520 -280 680 -280 {lab=tail}
N 680 -280 840 -280 {lab=tail}
N 520 -280 520 -250 {lab=tail}
N 840 -280 840 -250 {lab=tail}
C {lab_wire.sym} 600 -280 0 0 {name=l10 lab=tail}
N 420 -220 480 -220 {lab=inp}
N 880 -220 900 -220 {lab=inn}
N 520 -190 520 -20 {lab=pa}
N 520 -20 520 10 {lab=pa}
N 520 -20 680 -20 {lab=pa}
N 680 -20 720 -20 {lab=pa}
N 680 -20 680 40 {lab=pa}
N 560 40 680 40 {lab=pa}
N 680 40 800 40 {lab=pa}
N 720 -70 720 -20 {lab=pa}
C {lab_wire.sym} 520 -100 0 0 {name=l11 lab=pa}
N 840 -190 840 -150 {lab=p1}
N 840 -150 840 -120 {lab=p1}
N 840 -120 840 -100 {lab=p1}
N 840 -100 840 10 {lab=p1}
N 720 -130 720 -150 {lab=p1}
N 720 -150 840 -150 {lab=p1}
N 760 -100 840 -100 {lab=p1}
N 840 -120 950 -120 {lab=p1}
C {lab_wire.sym} 900 -120 0 0 {name=l12 lab=p1}
N 520 70 520 140 {lab=vssa}
N 840 70 840 140 {lab=vssa}
T {OUTPUT OFFSET STORAGE} 920 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 950 -90 0 1 {name=CS l=14u w=14u m=1 model=cap_cmim spiceprefix=X}
T {storage, 0.3 pF: the opening of az
moves g2 by well under 1 mV} 965 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -170 0 0 {name=MZ0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -170 0 1 {name=l13 lab=vssa}
T {az switch, outer half:
s2 reaches the rails, mid is held} 1630 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -50 0 0 {name=MZ1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -50 0 0 {name=l14 lab=az}
C {lab_pin.sym} 1560 -50 0 1 {name=l15 lab=vssa}
T {az switch, inner half: its gate sits
0.32 to 0.43 V below both terminals
in the hold} 1560 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -50 2 0 {name=MZ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -50 0 1 {name=l16 lab=az_b}
C {lab_pin.sym} 1740 -50 0 0 {name=l17 lab=vdda}
T {cancels the overlap
charge of MZ1, and at
twice its width leaves
the residue on the
late side} 1780 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -100 0 0 {name=MZ2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -100 0 0 {name=l18 lab=az_b}
C {lab_pin.sym} 1400 -100 0 1 {name=l19 lab=vssa}
T {drives mid to the
replica level in
the hold} 1310 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 60 0 1 {name=MR0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 60 0 0 {name=l20 lab=vssa}
T {replica of MG0 at its current density:
the stored level of g2} 1310 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -340 0 0 {name=MR1 l=0.5u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -340 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 1300 -340 0 1 {name=l22 lab=vdda}
T {replica current, 1/4 of MG1} 1310 -420 0 0 0.15 0.15 {}
N 950 -60 950 0 {lab=g2}
N 950 0 1560 0 {lab=g2}
N 1560 0 1740 0 {lab=g2}
N 1740 0 1820 0 {lab=g2}
N 1820 0 1820 40 {lab=g2}
N 1820 40 1860 40 {lab=g2}
N 1560 -20 1560 0 {lab=g2}
N 1740 -20 1740 0 {lab=g2}
C {lab_wire.sym} 1100 0 0 0 {name=l23 lab=g2}
N 1400 -130 1560 -130 {lab=mid}
N 1560 -140 1560 -130 {lab=mid}
N 1560 -130 1560 -110 {lab=mid}
N 1560 -110 1560 -80 {lab=mid}
N 1560 -110 1740 -110 {lab=mid}
N 1740 -110 1740 -80 {lab=mid}
C {lab_wire.sym} 1660 -110 0 0 {name=l24 lab=mid}
N 1300 -440 1300 -370 {lab=vdda}
N 1300 -310 1300 -70 {lab=rep}
N 1300 -70 1300 30 {lab=rep}
N 1400 -70 1300 -70 {lab=rep}
N 1300 30 1360 30 {lab=rep}
N 1360 30 1360 60 {lab=rep}
N 1360 60 1340 60 {lab=rep}
C {lab_wire.sym} 1300 -200 0 0 {name=l25 lab=rep}
N 1300 90 1300 140 {lab=vssa}
N 1480 -170 1520 -170 {lab=az}
T {GAIN STAGES} 1860 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 40 0 0 {name=MG0 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 40 0 1 {name=l26 lab=vssa}
T {second stage, self-biased in az,
minimum length for a stored
level near 0.4 V} 1855 70 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -340 0 0 {name=MG1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -340 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 1900 -340 0 1 {name=l28 lab=vdda}
T {second stage load, 570 nA at tt,
narrow for a light s2} 1910 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2020 -250 0 1 {name=C3 l=7u w=7u m=1 model=cap_cmim spiceprefix=X}
T {third-stage offset storage,
74 fF, the smallest MIM} 2035 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -340 0 0 {name=MG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -340 0 1 {name=l29 lab=vdda}
T {third stage, PMOS: its stored level lies
above that of s2, so g3 stays above
ground while s2 is low in the hold.
Minimum size loads s2 least} 2470 -430 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 40 0 0 {name=MG3 l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 40 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 2520 40 0 1 {name=l31 lab=vssa}
T {third stage load,
about 250 nA in az at tt} 2530 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -60 0 0 {name=MZ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 -60 0 0 {name=l32 lab=az_b}
C {lab_pin.sym} 2240 -60 0 1 {name=l33 lab=vdda}
T {third-stage az switch, outer half:
s3 reaches vdda in the hold} 2310 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -170 0 0 {name=MZ5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 -170 0 0 {name=l34 lab=az_b}
C {lab_pin.sym} 2240 -170 0 1 {name=l35 lab=vdda}
T {third-stage az switch, inner half: in the hold
its gate is at vdda and mid3 at ground, with
g3 between them} 2255 -125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -60 0 0 {name=MZ6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -60 0 1 {name=l36 lab=vssa}
T {holds mid3 at ground outside az,
so no leakage of MZ4 reaches g3} 2085 30 0 0 0.15 0.15 {}
N 1900 -440 1900 -370 {lab=vdda}
N 1900 -310 1900 -280 {lab=s2}
N 1900 -280 1900 -240 {lab=s2}
N 1900 -240 1900 10 {lab=s2}
N 1900 -240 1560 -240 {lab=s2}
N 1560 -240 1560 -200 {lab=s2}
N 1900 -280 2020 -280 {lab=s2}
C {lab_wire.sym} 1800 -240 0 0 {name=l37 lab=s2}
N 1900 70 1900 140 {lab=vssa}
N 2020 -220 2020 -200 {lab=g3}
N 2020 -200 2240 -200 {lab=g3}
N 2240 -200 2350 -200 {lab=g3}
N 2350 -200 2350 -340 {lab=g3}
N 2350 -340 2480 -340 {lab=g3}
C {lab_wire.sym} 2120 -200 0 0 {name=l38 lab=g3}
N 2240 -140 2240 -115 {lab=mid3}
N 2240 -115 2240 -90 {lab=mid3}
N 2070 -90 2070 -115 {lab=mid3}
N 2070 -115 2240 -115 {lab=mid3}
C {lab_wire.sym} 2160 -115 0 0 {name=l39 lab=mid3}
N 2240 -30 2240 0 {lab=s3}
N 2240 0 2520 0 {lab=s3}
N 2520 -310 2520 -160 {lab=s3}
N 2520 -160 2520 0 {lab=s3}
N 2520 0 2520 10 {lab=s3}
N 2520 -160 2660 -160 {lab=s3}
C {lab_wire.sym} 2520 -230 0 1 {name=l40 lab=s3}
N 2070 -30 2070 140 {lab=vssa}
N 1990 -60 2030 -60 {lab=az_b}
N 2520 -440 2520 -370 {lab=vdda}
N 2520 70 2520 140 {lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -160 0 0 {name=MO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 -160 0 1 {name=l41 lab=vdda}
T {output stage, a copy of MG2, so out switches
with s3 close to its stored level} 2720 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 40 0 0 {name=MO0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 40 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 2700 40 0 1 {name=l43 lab=vssa}
T {output sink, 8/3 of the third-stage load: MO1 has
about 1 V across it in az. No switch in series,
because the node between two devices stalled
the converter transient at the trip} 2720 90 0 0 0.15 0.15 {}
N 2700 -440 2700 -190 {lab=vdda}
N 2700 -130 2700 -60 {lab=out}
N 2700 -60 2700 10 {lab=out}
N 2700 -60 2760 -60 {lab=out}
N 2700 70 2700 140 {lab=vssa}
