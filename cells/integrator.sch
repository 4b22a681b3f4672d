v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INTEGRATOR} 40 -140 0 0 0.3 0.3 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdda}
C {iopin.sym} 40 1260 0 1 {name=p2 lab=vssa}
C {iopin.sym} 3340 720 0 1 {name=p3 lab=vsum}
C {opin.sym} 4540 300 0 0 {name=p4 lab=vout}
C {ipin.sym} 2540 300 0 1 {name=p5 lab=vrst}
C {iopin.sym} 2740 360 0 1 {name=p6 lab=vdump}
C {ipin.sym} 3920 670 0 0 {name=p7 lab=rst}
C {ipin.sym} 4280 670 0 1 {name=p8 lab=rst_b}
C {ipin.sym} 3280 420 0 1 {name=p9 lab=ped}
C {ipin.sym} 2720 420 0 0 {name=p10 lab=ped_b}
C {ipin.sym} 3280 300 0 1 {name=p11 lab=deint}
C {ipin.sym} 2720 300 0 0 {name=p12 lab=deint_b}
C {iopin.sym} 3880 400 0 0 {name=p13 lab=ibias_amp}
C {iopin.sym} 40 1000 0 1 {name=p14 lab=ibias_slope}
N 40 0 4240 0 {lab=vdda}
N 40 1260 2660 1260 {lab=vssa}
T {SLOPE BIAS} 160 -60 0 0 0.3 0.3 {}
T {BOOST AND SLOPE GATE LINE} 1110 -60 0 0 0.3 0.3 {}
T {I_D GATE LOOP} 1940 -60 0 0 0.3 0.3 {}
T {I_P, I_D AND STEERING} 2600 -60 0 0 0.3 0.3 {}
T {AMPLIFIER} 3400 -60 0 0 0.3 0.3 {}
T {C_INT AND RESET} 3480 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 450 0 0 {name=MA0 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias diode, 250 nA,
moderate inversion for
a low tail headroom} 3930 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 3840 450 0 1 {name=l1 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 450 0 1 {name=MA1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 1:1, 250 nA} 3550 445 0 1 0.15 0.15 {}
C {lab_pin.sym} 3640 450 0 0 {name=l2 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 300 0 0 {name=MA2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, weak
inversion for gm/I} 3450 362 0 0 0.15 0.15 {}
C {lab_pin.sym} 3540 300 0 1 {name=l3 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 300 0 1 {name=MA3 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, weak
inversion for gm/I} 3830 292 0 0 0.15 0.15 {}
C {lab_pin.sym} 3740 300 0 0 {name=l4 lab=vssa}
C {lab_pin.sym} 3780 300 0 1 {name=l5 lab=vrst}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 80 0 1 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, long for gain} 3450 75 0 1 0.15 0.15 {}
C {lab_pin.sym} 3540 80 0 0 {name=l6 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 80 0 0 {name=MA5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, long for gain} 3830 75 0 0 0.15 0.15 {}
C {lab_pin.sym} 3740 80 0 1 {name=l7 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 4220 80 0 0 {name=MA6 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4x mirror density at 500 nA,
zero systematic offset} 4330 70 0 0 0.15 0.15 {}
C {lab_pin.sym} 4240 80 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 450 0 0 {name=MA7 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink 2:1, 500 nA} 4330 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 4240 450 0 1 {name=l9 lab=vssa}
C {lab_pin.sym} 4200 450 0 0 {name=l10 lab=ibias_amp}
C {sg13g2_pr/rhigh.sym} 4100 240 0 0 {name=RZ l=50u w=0.5u m=1 model=rhigh body=vssa spiceprefix=X b=0}
T {about 150 kOhm, moves
the Miller zero into the
left half plane} 4070 205 0 1 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4100 350 2 0 {name=CC l=26u w=26u m=1 model=cap_cmim spiceprefix=X}
T {Miller capacitor, 1 pF} 4030 380 0 1 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4420 670 0 1 {name=CINT1 l=80u w=50u m=1 model=cap_cmim spiceprefix=X}
T {C_INT half, 6 pF: 12 pF keeps vout
0.15 V below VDDA at fast_hot with 1.08 V} 4340 735 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3760 670 0 0 {name=CINT2 l=80u w=50u m=1 model=cap_cmim spiceprefix=X}
T {C_INT half, 6 pF} 3720 735 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 670 0 0 {name=MR0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset switch, small
to limit injection} 3970 735 0 0 0.15 0.15 {}
C {lab_pin.sym} 4020 670 0 1 {name=l11 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 670 2 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset switch, small
to limit injection} 4130 735 0 0 0.15 0.15 {}
C {lab_pin.sym} 4180 670 0 0 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1190 0 1 {name=MS0 l=134u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slope reference, long so that
ibias_slope sits near 0.4 V and
the bias output keeps its current;
268 um2 for the slope ratio over mismatch} 200 1175 0 1 0.15 0.15 {}
C {lab_pin.sym} 300 1190 0 0 {name=l13 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1090 0 0 {name=MS1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference cascode} 200 1085 0 1 0.15 0.15 {}
C {lab_pin.sym} 300 1090 0 1 {name=l14 lab=vssa}
C {lab_pin.sym} 260 1090 0 0 {name=l15 lab=ncas}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1190 0 0 {name=MS2 l=140u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 30 nA for the cascode bias,
uncascoded so that it starts alone} 690 1175 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 1190 0 1 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 80 0 1 {name=MS3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pcas stack, upper diode} 510 75 0 1 0.15 0.15 {}
C {lab_pin.sym} 600 80 0 0 {name=l17 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 180 0 1 {name=MS4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pcas stack, lower diode} 510 175 0 1 0.15 0.15 {}
C {lab_pin.sym} 600 180 0 0 {name=l18 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 80 0 0 {name=MS5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {30 nA into the
ncas stack} 990 75 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 80 0 1 {name=l19 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1090 0 0 {name=MS6 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ncas stack, upper diode} 990 1085 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 1090 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1190 0 0 {name=MS7 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ncas stack, lower diode} 990 1185 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 1190 0 1 {name=l21 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 1190 0 0 {name=MB0 l=134u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {boost, four references (0.5 uA)} 1340 1185 0 0 0.15 0.15 {}
C {lab_pin.sym} 1250 1190 0 1 {name=l22 lab=vssa}
C {lab_pin.sym} 1210 1190 0 0 {name=l23 lab=ibias_slope}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 1090 0 0 {name=MB1 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {boost cascode, four
reference cascodes} 1340 1085 0 0 0.15 0.15 {}
C {lab_pin.sym} 1250 1090 0 1 {name=l24 lab=vssa}
C {lab_pin.sym} 1210 1090 0 0 {name=l25 lab=ncas}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 80 0 1 {name=MB2 l=20u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {boost mirror input, 320 um2
against MB4 for the slope ratio} 1160 75 0 1 0.15 0.15 {}
C {lab_pin.sym} 1250 80 0 0 {name=l26 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 180 0 0 {name=MB3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {boost mirror input cascode} 1360 175 0 0 0.15 0.15 {}
C {lab_pin.sym} 1250 180 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 1210 180 0 0 {name=l28 lab=pcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 80 0 0 {name=MB4 l=20u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {boost mirror output, no cascode:
the thick-oxide gate line sits
at 0.71 V at slow_cold} 1690 70 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 80 0 1 {name=l29 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 1190 0 1 {name=MG0 l=50u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {slope gate diode, a unit segment
at twice its W and L, so four times
its area, at eight unit currents; thick oxide,
because thin oxide leaked 13 % of
a unit current at fast_hot} 1710 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1190 0 0 {name=l30 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1090 0 0 {name=MG1 l=8u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slope gate diode cascode,
eight unit cascodes} 1710 1075 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1090 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 1560 1090 0 0 {name=l32 lab=ncas}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 630 0 0 {name=MPU0 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_P, one slope unit: eight 20/25 um
thick-oxide segments in series, the
same segment as the gate diode} 2750 615 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 630 0 1 {name=l33 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 710 0 0 {name=MPU1 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_P segment} 2750 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 710 0 1 {name=l34 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 790 0 0 {name=MPU2 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_P segment} 2750 785 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 790 0 1 {name=l35 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 870 0 0 {name=MPU3 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_P segment} 2750 865 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 870 0 1 {name=l36 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 950 0 0 {name=MPU4 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_P segment} 2750 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 950 0 1 {name=l37 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 1030 0 0 {name=MPU5 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_P segment} 2750 1025 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 1030 0 1 {name=l38 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 1110 0 0 {name=MPU6 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_P segment} 2750 1105 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 1110 0 1 {name=l39 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 1190 0 0 {name=MPU7 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_P segment} 2750 1185 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 1190 0 1 {name=l40 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 530 0 0 {name=MP1 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {I_P cascode} 2750 525 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 530 0 1 {name=l41 lab=vssa}
C {lab_pin.sym} 2620 530 0 0 {name=l42 lab=ncas}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 420 2 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steering to vsum, small
to limit injection} 3090 410 0 1 0.15 0.15 {}
C {lab_pin.sym} 3180 420 0 0 {name=l43 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 420 2 1 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steering to vdump} 2910 415 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 420 0 1 {name=l44 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 630 0 1 {name=MCU0 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy for I_D, same as I_P} 2010 625 0 1 0.15 0.15 {}
C {lab_pin.sym} 2100 630 0 0 {name=l45 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 710 0 1 {name=MCU1 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy segment} 2010 705 0 1 0.15 0.15 {}
C {lab_pin.sym} 2100 710 0 0 {name=l46 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 790 0 1 {name=MCU2 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy segment} 2010 785 0 1 0.15 0.15 {}
C {lab_pin.sym} 2100 790 0 0 {name=l47 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 870 0 1 {name=MCU3 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy segment} 2010 865 0 1 0.15 0.15 {}
C {lab_pin.sym} 2100 870 0 0 {name=l48 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 950 0 1 {name=MCU4 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy segment} 2010 945 0 1 0.15 0.15 {}
C {lab_pin.sym} 2100 950 0 0 {name=l49 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 1030 0 1 {name=MCU5 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy segment} 2010 1025 0 1 0.15 0.15 {}
C {lab_pin.sym} 2100 1030 0 0 {name=l50 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 1110 0 1 {name=MCU6 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy segment} 2010 1105 0 1 0.15 0.15 {}
C {lab_pin.sym} 2100 1110 0 0 {name=l51 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 1190 0 1 {name=MCU7 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy segment} 2010 1185 0 1 0.15 0.15 {}
C {lab_pin.sym} 2100 1190 0 0 {name=l52 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 530 0 1 {name=MC1 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy cascode} 2010 525 0 1 0.15 0.15 {}
C {lab_pin.sym} 2100 530 0 0 {name=l53 lab=vssa}
C {lab_pin.sym} 2140 530 0 1 {name=l54 lab=ncas}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 80 0 1 {name=MD0 l=150u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS reference, 6 um wide
for the width mismatch} 2010 70 0 1 0.15 0.15 {}
C {lab_pin.sym} 2100 80 0 0 {name=l55 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 180 0 1 {name=MD1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS reference cascode} 2010 175 0 1 0.15 0.15 {}
C {lab_pin.sym} 2100 180 0 0 {name=l56 lab=vdda}
C {lab_pin.sym} 2140 180 0 1 {name=l57 lab=pcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 80 0 0 {name=MD2 l=150u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I_D, same as the PMOS reference} 2750 75 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 80 0 1 {name=l58 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 180 0 0 {name=MD3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I_D cascode} 2750 175 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 180 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 2620 180 0 0 {name=l60 lab=pcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 1 {name=MD4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steering to vsum, small
to limit injection} 3090 290 0 1 0.15 0.15 {}
C {lab_pin.sym} 3180 300 0 0 {name=l61 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MD5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steering to vdump} 2910 295 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 300 0 1 {name=l62 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 80 0 0 {name=MX0 l=19u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate line diode, eight
units: low impedance on
the gate line, carries
its leakage} 2455 175 0 0 0.15 0.15 {}
C {lab_pin.sym} 2440 80 0 1 {name=l63 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 300 0 0 {name=MF0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {error pair, holds
dref at vrst} 2110 262 0 0 0.15 0.15 {}
C {lab_pin.sym} 2260 300 0 1 {name=l64 lab=vssa}
C {lab_pin.sym} 2260 240 0 1 {name=l65 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 300 0 1 {name=MF1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {error pair, sinks the gate
line diode current} 2490 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 2440 300 0 0 {name=l66 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2330 400 0 0 {name=MT0 l=12u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {error pair tail,
sixteen slope units} 2445 385 0 0 0.15 0.15 {}
C {lab_pin.sym} 2350 400 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 2350 450 0 1 {name=l68 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1950 320 0 0 {name=CD l=90u w=90u m=1 model=cap_cmim spiceprefix=X}
T {12 pF, dominant pole
of the gate loop} 1930 290 0 1 0.15 0.15 {}
C {lab_pin.sym} 1950 380 0 1 {name=l69 lab=vssa}
N 40 1000 400 1000 {lab=ibias_slope}
N 300 1060 300 1000 {lab=ibias_slope}
N 400 1000 400 1190 {lab=ibias_slope}
N 340 1190 560 1190 {lab=ibias_slope}
N 300 1120 300 1160 {lab=refm}
C {lab_wire.sym} 300 1140 0 0 {name=l70 lab=refm}
N 300 1220 300 1260 {lab=vssa}
N 600 0 600 50 {lab=vdda}
N 600 110 600 150 {lab=pm}
N 640 80 860 80 {lab=pm}
N 660 80 660 130 {lab=pm}
N 660 130 600 130 {lab=pm}
C {lab_wire.sym} 760 80 0 0 {name=l71 lab=pm}
N 600 210 600 1160 {lab=pcas}
N 640 180 640 230 {lab=pcas}
N 640 230 600 230 {lab=pcas}
C {lab_wire.sym} 600 600 0 0 {name=l72 lab=pcas}
N 600 1220 600 1260 {lab=vssa}
N 900 0 900 50 {lab=vdda}
N 900 110 900 1060 {lab=ncas}
C {lab_wire.sym} 900 600 0 0 {name=l73 lab=ncas}
N 860 1090 860 1040 {lab=ncas}
N 860 1040 900 1040 {lab=ncas}
N 900 1120 900 1160 {lab=nm}
N 860 1190 860 1140 {lab=nm}
N 860 1140 900 1140 {lab=nm}
C {lab_wire.sym} 900 1130 0 0 {name=l74 lab=nm}
N 900 1220 900 1260 {lab=vssa}
N 1250 0 1250 50 {lab=vdda}
N 1250 110 1250 150 {lab=bpm}
C {lab_wire.sym} 1250 130 0 1 {name=l75 lab=bpm}
N 1290 80 1560 80 {lab=bd}
N 1350 80 1350 240 {lab=bd}
N 1350 240 1250 240 {lab=bd}
N 1250 210 1250 1060 {lab=bd}
C {lab_wire.sym} 1250 650 0 0 {name=l76 lab=bd}
N 1250 1120 1250 1160 {lab=bm}
C {lab_wire.sym} 1250 1140 0 1 {name=l77 lab=bm}
N 1250 1220 1250 1260 {lab=vssa}
N 1600 0 1600 50 {lab=vdda}
N 1600 110 1600 1060 {lab=nsg}
C {lab_wire.sym} 1600 600 0 0 {name=l78 lab=nsg}
N 1600 1000 1700 1000 {lab=nsg}
N 1700 1000 1700 1190 {lab=nsg}
N 1700 1190 1640 1190 {lab=nsg}
N 1600 1120 1600 1160 {lab=nsgm}
C {lab_wire.sym} 1600 1140 0 1 {name=l79 lab=nsgm}
N 1600 1220 1600 1260 {lab=vssa}
N 1950 290 1950 260 {lab=dref}
N 1950 260 2100 260 {lab=dref}
N 1950 350 1950 380 {lab=vssa}
N 2100 0 2100 50 {lab=vdda}
N 2100 110 2100 150 {lab=prm}
C {lab_wire.sym} 2100 130 0 1 {name=l80 lab=prm}
N 2100 210 2100 500 {lab=dref}
C {lab_wire.sym} 2100 450 0 1 {name=l81 lab=dref}
N 2100 560 2100 600 {lab=cpm}
C {lab_wire.sym} 2100 580 0 1 {name=l82 lab=cpm}
N 2100 660 2100 680 {lab=mcus1}
C {lab_wire.sym} 2100 670 0 1 {name=l83 lab=mcus1}
N 2100 740 2100 760 {lab=mcus2}
C {lab_wire.sym} 2100 750 0 1 {name=l84 lab=mcus2}
N 2100 820 2100 840 {lab=mcus3}
C {lab_wire.sym} 2100 830 0 1 {name=l85 lab=mcus3}
N 2100 900 2100 920 {lab=mcus4}
C {lab_wire.sym} 2100 910 0 1 {name=l86 lab=mcus4}
N 2100 980 2100 1000 {lab=mcus5}
C {lab_wire.sym} 2100 990 0 1 {name=l87 lab=mcus5}
N 2100 1060 2100 1080 {lab=mcus6}
C {lab_wire.sym} 2100 1070 0 1 {name=l88 lab=mcus6}
N 2100 1140 2100 1160 {lab=mcus7}
C {lab_wire.sym} 2100 1150 0 1 {name=l89 lab=mcus7}
N 2100 1220 2100 1260 {lab=vssa}
N 2140 630 2200 630 {lab=nsg}
N 2140 710 2200 710 {lab=nsg}
N 2140 790 2200 790 {lab=nsg}
N 2140 870 2200 870 {lab=nsg}
N 2140 950 2200 950 {lab=nsg}
N 2140 1030 2200 1030 {lab=nsg}
N 2140 1110 2200 1110 {lab=nsg}
N 2140 1190 2200 1190 {lab=nsg}
N 2200 600 2200 1190 {lab=nsg}
N 2440 0 2440 50 {lab=vdda}
N 2140 80 2400 80 {lab=pg}
C {lab_wire.sym} 2270 80 0 0 {name=l90 lab=pg}
N 2400 80 2400 130 {lab=pg}
N 2400 130 2440 130 {lab=pg}
N 2440 110 2440 270 {lab=pg}
N 2440 160 2580 160 {lab=pg}
N 2580 160 2580 80 {lab=pg}
N 2580 80 2620 80 {lab=pg}
N 2100 300 2220 300 {lab=dref}
N 2260 270 2260 240 {lab=vdda}
N 2480 300 2540 300 {lab=vrst}
N 2260 330 2260 350 {lab=ft}
N 2440 330 2440 350 {lab=ft}
N 2260 350 2440 350 {lab=ft}
C {lab_wire.sym} 2300 350 0 0 {name=l91 lab=ft}
N 2350 370 2350 350 {lab=ft}
N 2350 430 2350 450 {lab=vssa}
N 2310 400 2310 600 {lab=nsg}
N 2200 600 2560 600 {lab=nsg}
C {lab_wire.sym} 2440 600 0 0 {name=l92 lab=nsg}
N 2660 0 2660 50 {lab=vdda}
N 2660 110 2660 150 {lab=idm}
C {lab_wire.sym} 2660 130 0 0 {name=l93 lab=idm}
N 2660 560 2660 600 {lab=ipm}
C {lab_wire.sym} 2660 580 0 0 {name=l94 lab=ipm}
N 2660 660 2660 680 {lab=mpus1}
C {lab_wire.sym} 2660 670 0 0 {name=l95 lab=mpus1}
N 2660 740 2660 760 {lab=mpus2}
C {lab_wire.sym} 2660 750 0 0 {name=l96 lab=mpus2}
N 2660 820 2660 840 {lab=mpus3}
C {lab_wire.sym} 2660 830 0 0 {name=l97 lab=mpus3}
N 2660 900 2660 920 {lab=mpus4}
C {lab_wire.sym} 2660 910 0 0 {name=l98 lab=mpus4}
N 2660 980 2660 1000 {lab=mpus5}
C {lab_wire.sym} 2660 990 0 0 {name=l99 lab=mpus5}
N 2660 1060 2660 1080 {lab=mpus6}
C {lab_wire.sym} 2660 1070 0 0 {name=l100 lab=mpus6}
N 2660 1140 2660 1160 {lab=mpus7}
C {lab_wire.sym} 2660 1150 0 0 {name=l101 lab=mpus7}
N 2660 1220 2660 1260 {lab=vssa}
N 2560 630 2620 630 {lab=nsg}
N 2560 710 2620 710 {lab=nsg}
N 2560 790 2620 790 {lab=nsg}
N 2560 870 2620 870 {lab=nsg}
N 2560 950 2620 950 {lab=nsg}
N 2560 1030 2620 1030 {lab=nsg}
N 2560 1110 2620 1110 {lab=nsg}
N 2560 1190 2620 1190 {lab=nsg}
N 2560 600 2560 1190 {lab=nsg}
N 2720 300 2780 300 {lab=deint_b}
N 3220 300 3280 300 {lab=deint}
N 2720 420 2780 420 {lab=ped_b}
N 3220 420 3280 420 {lab=ped}
N 2660 210 2660 240 {lab=idd}
N 2660 240 3180 240 {lab=idd}
N 2820 270 2820 240 {lab=idd}
N 3180 270 3180 240 {lab=idd}
C {lab_wire.sym} 2740 240 0 0 {name=l102 lab=idd}
N 2660 500 2660 470 {lab=ipd}
N 2660 470 3180 470 {lab=ipd}
N 2820 450 2820 470 {lab=ipd}
N 3180 450 3180 470 {lab=ipd}
C {lab_wire.sym} 2740 470 0 0 {name=l103 lab=ipd}
N 2820 330 2820 390 {lab=vdump}
N 2820 360 2740 360 {lab=vdump}
N 3180 330 3180 390 {lab=vsum}
N 3180 360 3440 360 {lab=vsum}
N 3540 0 3540 50 {lab=vdda}
N 3740 0 3740 50 {lab=vdda}
N 4240 0 4240 50 {lab=vdda}
N 3440 300 3440 360 {lab=vsum}
N 3440 360 3440 720 {lab=vsum}
N 3440 300 3500 300 {lab=vsum}
N 3580 80 3700 80 {lab=d1}
N 3620 80 3620 140 {lab=d1}
N 3620 140 3540 140 {lab=d1}
N 3540 110 3540 270 {lab=d1}
C {lab_wire.sym} 3540 200 0 0 {name=l104 lab=d1}
N 3740 110 3740 270 {lab=x}
N 3740 180 4160 180 {lab=x}
N 4160 180 4160 80 {lab=x}
N 4160 80 4200 80 {lab=x}
C {lab_wire.sym} 3850 180 0 0 {name=l105 lab=x}
N 4100 180 4100 210 {lab=x}
N 3540 330 3540 350 {lab=tail}
N 3740 330 3740 350 {lab=tail}
N 3540 350 3740 350 {lab=tail}
N 3640 420 3640 350 {lab=tail}
C {lab_wire.sym} 3600 350 0 0 {name=l106 lab=tail}
N 3680 450 3800 450 {lab=ibias_amp}
N 3760 450 3760 400 {lab=ibias_amp}
N 3760 400 3840 400 {lab=ibias_amp}
N 3840 420 3840 400 {lab=ibias_amp}
N 3840 400 3880 400 {lab=ibias_amp}
N 4100 270 4100 320 {lab=cz}
C {lab_wire.sym} 4100 295 0 0 {name=l107 lab=cz}
N 4100 380 4100 400 {lab=vout}
N 4100 400 4240 400 {lab=vout}
N 4240 110 4240 420 {lab=vout}
N 4240 300 4540 300 {lab=vout}
N 3640 480 3640 520 {lab=vssa}
N 3840 480 3840 520 {lab=vssa}
N 4240 480 4240 520 {lab=vssa}
N 3600 520 4240 520 {lab=vssa}
C {lab_pin.sym} 3600 520 0 0 {name=l108 lab=vssa}
N 4480 300 4480 620 {lab=vout}
N 3760 620 4480 620 {lab=vout}
N 3340 720 4420 720 {lab=vsum}
N 3760 620 3760 640 {lab=vout}
N 3760 700 3760 720 {lab=vsum}
N 4020 620 4020 640 {lab=vout}
N 4020 700 4020 720 {lab=vsum}
N 4180 620 4180 640 {lab=vout}
N 4180 700 4180 720 {lab=vsum}
N 4420 620 4420 640 {lab=vout}
N 4420 700 4420 720 {lab=vsum}
N 3920 670 3980 670 {lab=rst}
N 4220 670 4280 670 {lab=rst_b}
