v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vssa}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=vsum}
C {opin.sym} -200 -340 0 0 {name=p4 lab=vout}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=vrst}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=vdump}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=rst}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=rst_b}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=ped}
C {ipin.sym} -200 -220 0 0 {name=p10 lab=ped_b}
C {ipin.sym} -200 -200 0 0 {name=p11 lab=deint}
C {ipin.sym} -200 -180 0 0 {name=p12 lab=deint_b}
C {iopin.sym} -200 -160 0 0 {name=p13 lab=ibias_amp}
C {iopin.sym} -200 -140 0 0 {name=p14 lab=ibias_slope}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA0 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias diode, 250 nA, moderate inversion for a low tail headroom} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l15 lab=ibias_amp}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=ibias_amp}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l18 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MA1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 1:1, 250 nA} 360 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 -30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l20 lab=ibias_amp}
C {lab_pin.sym} 340 30 0 0 {name=l21 lab=vssa}
C {lab_pin.sym} 340 0 0 0 {name=l22 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MA2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, weak inversion for gm/I} 680 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 -30 0 0 {name=l23 lab=d1}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vsum}
C {lab_pin.sym} 660 30 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 660 0 0 0 {name=l26 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MA3 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, weak inversion for gm/I} 1000 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 -30 0 0 {name=l27 lab=x}
C {lab_pin.sym} 940 0 0 0 {name=l28 lab=vrst}
C {lab_pin.sym} 980 30 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, long for gain} 1320 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 30 0 0 {name=l31 lab=d1}
C {lab_pin.sym} 1260 0 0 0 {name=l32 lab=d1}
C {lab_pin.sym} 1300 -30 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 1300 0 0 0 {name=l34 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MA5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, long for gain} 1640 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=x}
C {lab_pin.sym} 1580 0 0 0 {name=l36 lab=d1}
C {lab_pin.sym} 1620 -30 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 1620 0 0 0 {name=l38 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MA6 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4x mirror density at 500 nA, zero systematic offset} 40 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 230 0 0 {name=l39 lab=vout}
C {lab_pin.sym} -20 200 0 0 {name=l40 lab=x}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 20 200 0 0 {name=l42 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MA7 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink 2:1, 500 nA} 360 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 170 0 0 {name=l43 lab=vout}
C {lab_pin.sym} 300 200 0 0 {name=l44 lab=ibias_amp}
C {lab_pin.sym} 340 230 0 0 {name=l45 lab=vssa}
C {lab_pin.sym} 340 200 0 0 {name=l46 lab=vssa}
C {sg13g2_pr/rhigh.sym} 640 200 0 0 {name=RZ l=50u w=0.5u m=1 model=rhigh body=vssa spiceprefix=X b=0}
T {about 150 kOhm, moves the Miller zero into the left half plane} 680 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 170 0 0 {name=l47 lab=x}
C {lab_pin.sym} 640 230 0 0 {name=l48 lab=cz}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=CC l=26u w=26u m=1 model=cap_cmim spiceprefix=X}
T {Miller capacitor, 1 pF} 1000 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 170 0 0 {name=l49 lab=vout}
C {lab_pin.sym} 960 230 0 0 {name=l50 lab=cz}
C {sg13g2_pr/cap_cmim.sym} 1280 200 0 0 {name=CINT1 l=80u w=50u m=1 model=cap_cmim spiceprefix=X}
T {C_INT half, 6 pF: 12 pF keeps vout 0.15 V below VDDA at fast_hot with 1.08 V} 1320 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 170 0 0 {name=l51 lab=vout}
C {lab_pin.sym} 1280 230 0 0 {name=l52 lab=vsum}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=CINT2 l=80u w=50u m=1 model=cap_cmim spiceprefix=X}
T {C_INT half, 6 pF} 1640 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 170 0 0 {name=l53 lab=vout}
C {lab_pin.sym} 1600 230 0 0 {name=l54 lab=vsum}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MR0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset switch, small to limit injection} 40 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l55 lab=vout}
C {lab_pin.sym} -20 400 0 0 {name=l56 lab=rst}
C {lab_pin.sym} 20 430 0 0 {name=l57 lab=vsum}
C {lab_pin.sym} 20 400 0 0 {name=l58 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset switch, small to limit injection} 360 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 430 0 0 {name=l59 lab=vout}
C {lab_pin.sym} 300 400 0 0 {name=l60 lab=rst_b}
C {lab_pin.sym} 340 370 0 0 {name=l61 lab=vsum}
C {lab_pin.sym} 340 400 0 0 {name=l62 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MS0 l=67u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slope reference, long so that ibias_slope sits near 0.4 V and the bias output keeps its current} 680 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 370 0 0 {name=l63 lab=refm}
C {lab_pin.sym} 620 400 0 0 {name=l64 lab=ibias_slope}
C {lab_pin.sym} 660 430 0 0 {name=l65 lab=vssa}
C {lab_pin.sym} 660 400 0 0 {name=l66 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MS1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference cascode} 1000 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 370 0 0 {name=l67 lab=ibias_slope}
C {lab_pin.sym} 940 400 0 0 {name=l68 lab=ncas}
C {lab_pin.sym} 980 430 0 0 {name=l69 lab=refm}
C {lab_pin.sym} 980 400 0 0 {name=l70 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=MS2 l=140u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 30 nA for the cascode bias, uncascoded so that it starts alone} 1320 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 370 0 0 {name=l71 lab=pcas}
C {lab_pin.sym} 1260 400 0 0 {name=l72 lab=ibias_slope}
C {lab_pin.sym} 1300 430 0 0 {name=l73 lab=vssa}
C {lab_pin.sym} 1300 400 0 0 {name=l74 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MS3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pcas stack, upper diode} 1640 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 430 0 0 {name=l75 lab=pm}
C {lab_pin.sym} 1580 400 0 0 {name=l76 lab=pm}
C {lab_pin.sym} 1620 370 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 1620 400 0 0 {name=l78 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MS4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pcas stack, lower diode} 40 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 630 0 0 {name=l79 lab=pcas}
C {lab_pin.sym} -20 600 0 0 {name=l80 lab=pcas}
C {lab_pin.sym} 20 570 0 0 {name=l81 lab=pm}
C {lab_pin.sym} 20 600 0 0 {name=l82 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=MS5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {30 nA into the ncas stack} 360 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 630 0 0 {name=l83 lab=ncas}
C {lab_pin.sym} 300 600 0 0 {name=l84 lab=pm}
C {lab_pin.sym} 340 570 0 0 {name=l85 lab=vdda}
C {lab_pin.sym} 340 600 0 0 {name=l86 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MS6 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ncas stack, upper diode} 680 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 570 0 0 {name=l87 lab=ncas}
C {lab_pin.sym} 620 600 0 0 {name=l88 lab=ncas}
C {lab_pin.sym} 660 630 0 0 {name=l89 lab=nm}
C {lab_pin.sym} 660 600 0 0 {name=l90 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MS7 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ncas stack, lower diode} 1000 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 570 0 0 {name=l91 lab=nm}
C {lab_pin.sym} 940 600 0 0 {name=l92 lab=nm}
C {lab_pin.sym} 980 630 0 0 {name=l93 lab=vssa}
C {lab_pin.sym} 980 600 0 0 {name=l94 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=MB0 l=67u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {boost, four references (0.5 uA)} 1320 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 570 0 0 {name=l95 lab=bm}
C {lab_pin.sym} 1260 600 0 0 {name=l96 lab=ibias_slope}
C {lab_pin.sym} 1300 630 0 0 {name=l97 lab=vssa}
C {lab_pin.sym} 1300 600 0 0 {name=l98 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MB1 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {boost cascode, four reference cascodes} 1640 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 570 0 0 {name=l99 lab=bd}
C {lab_pin.sym} 1580 600 0 0 {name=l100 lab=ncas}
C {lab_pin.sym} 1620 630 0 0 {name=l101 lab=bm}
C {lab_pin.sym} 1620 600 0 0 {name=l102 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MB2 l=10u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {boost mirror input} 40 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 830 0 0 {name=l103 lab=bpm}
C {lab_pin.sym} -20 800 0 0 {name=l104 lab=bd}
C {lab_pin.sym} 20 770 0 0 {name=l105 lab=vdda}
C {lab_pin.sym} 20 800 0 0 {name=l106 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=MB3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {boost mirror input cascode} 360 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 830 0 0 {name=l107 lab=bd}
C {lab_pin.sym} 300 800 0 0 {name=l108 lab=pcas}
C {lab_pin.sym} 340 770 0 0 {name=l109 lab=bpm}
C {lab_pin.sym} 340 800 0 0 {name=l110 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=MB4 l=10u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {boost mirror output, no cascode: the thick-oxide gate line sits at 0.71 V at slow_cold} 680 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 830 0 0 {name=l111 lab=nsg}
C {lab_pin.sym} 620 800 0 0 {name=l112 lab=bd}
C {lab_pin.sym} 660 770 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 660 800 0 0 {name=l114 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 800 0 0 {name=MG0 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {slope gate diode, one unit segment at eight unit currents; thick oxide, because thin oxide leaked 13 % of a unit current at fast_hot} 1320 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 770 0 0 {name=l119 lab=nsgm}
C {lab_pin.sym} 1260 800 0 0 {name=l120 lab=nsg}
C {lab_pin.sym} 1300 830 0 0 {name=l121 lab=vssa}
C {lab_pin.sym} 1300 800 0 0 {name=l122 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MG1 l=8u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slope gate diode cascode, eight unit cascodes} 1640 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 770 0 0 {name=l123 lab=nsg}
C {lab_pin.sym} 1580 800 0 0 {name=l124 lab=ncas}
C {lab_pin.sym} 1620 830 0 0 {name=l125 lab=nsgm}
C {lab_pin.sym} 1620 800 0 0 {name=l126 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MPU0 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_P, one slope unit: eight 20/25 um thick-oxide segments in series, the same segment as the gate diode} 40 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 0 {name=l127 lab=ipm}
C {lab_pin.sym} -20 1000 0 0 {name=l128 lab=nsg}
C {lab_pin.sym} 20 1030 0 0 {name=l129 lab=mpus1}
C {lab_pin.sym} 20 1000 0 0 {name=l130 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1000 0 0 {name=MPU1 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_P segment} 360 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 970 0 0 {name=l131 lab=mpus1}
C {lab_pin.sym} 300 1000 0 0 {name=l132 lab=nsg}
C {lab_pin.sym} 340 1030 0 0 {name=l133 lab=mpus2}
C {lab_pin.sym} 340 1000 0 0 {name=l134 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1000 0 0 {name=MPU2 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_P segment} 680 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 970 0 0 {name=l135 lab=mpus2}
C {lab_pin.sym} 620 1000 0 0 {name=l136 lab=nsg}
C {lab_pin.sym} 660 1030 0 0 {name=l137 lab=mpus3}
C {lab_pin.sym} 660 1000 0 0 {name=l138 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1000 0 0 {name=MPU3 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_P segment} 1000 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 970 0 0 {name=l139 lab=mpus3}
C {lab_pin.sym} 940 1000 0 0 {name=l140 lab=nsg}
C {lab_pin.sym} 980 1030 0 0 {name=l141 lab=mpus4}
C {lab_pin.sym} 980 1000 0 0 {name=l142 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1000 0 0 {name=MPU4 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_P segment} 1320 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 970 0 0 {name=l143 lab=mpus4}
C {lab_pin.sym} 1260 1000 0 0 {name=l144 lab=nsg}
C {lab_pin.sym} 1300 1030 0 0 {name=l145 lab=mpus5}
C {lab_pin.sym} 1300 1000 0 0 {name=l146 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1000 0 0 {name=MPU5 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_P segment} 1640 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 970 0 0 {name=l147 lab=mpus5}
C {lab_pin.sym} 1580 1000 0 0 {name=l148 lab=nsg}
C {lab_pin.sym} 1620 1030 0 0 {name=l149 lab=mpus6}
C {lab_pin.sym} 1620 1000 0 0 {name=l150 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MPU6 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_P segment} 40 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l151 lab=mpus6}
C {lab_pin.sym} -20 1200 0 0 {name=l152 lab=nsg}
C {lab_pin.sym} 20 1230 0 0 {name=l153 lab=mpus7}
C {lab_pin.sym} 20 1200 0 0 {name=l154 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1200 0 0 {name=MPU7 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_P segment} 360 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 1170 0 0 {name=l155 lab=mpus7}
C {lab_pin.sym} 300 1200 0 0 {name=l156 lab=nsg}
C {lab_pin.sym} 340 1230 0 0 {name=l157 lab=vssa}
C {lab_pin.sym} 340 1200 0 0 {name=l158 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MP1 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {I_P cascode} 680 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 1170 0 0 {name=l159 lab=ipd}
C {lab_pin.sym} 620 1200 0 0 {name=l160 lab=ncas}
C {lab_pin.sym} 660 1230 0 0 {name=l161 lab=ipm}
C {lab_pin.sym} 660 1200 0 0 {name=l162 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steering to vsum, small to limit injection} 1000 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 1170 0 0 {name=l163 lab=ipd}
C {lab_pin.sym} 940 1200 0 0 {name=l164 lab=ped}
C {lab_pin.sym} 980 1230 0 0 {name=l165 lab=vsum}
C {lab_pin.sym} 980 1200 0 0 {name=l166 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steering to vdump} 1320 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 1170 0 0 {name=l167 lab=ipd}
C {lab_pin.sym} 1260 1200 0 0 {name=l168 lab=ped_b}
C {lab_pin.sym} 1300 1230 0 0 {name=l169 lab=vdump}
C {lab_pin.sym} 1300 1200 0 0 {name=l170 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MCU0 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy for I_D, same as I_P} 1640 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1170 0 0 {name=l171 lab=cpm}
C {lab_pin.sym} 1580 1200 0 0 {name=l172 lab=nsg}
C {lab_pin.sym} 1620 1230 0 0 {name=l173 lab=mcus1}
C {lab_pin.sym} 1620 1200 0 0 {name=l174 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MCU1 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy segment} 40 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1370 0 0 {name=l175 lab=mcus1}
C {lab_pin.sym} -20 1400 0 0 {name=l176 lab=nsg}
C {lab_pin.sym} 20 1430 0 0 {name=l177 lab=mcus2}
C {lab_pin.sym} 20 1400 0 0 {name=l178 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1400 0 0 {name=MCU2 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy segment} 360 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 1370 0 0 {name=l179 lab=mcus2}
C {lab_pin.sym} 300 1400 0 0 {name=l180 lab=nsg}
C {lab_pin.sym} 340 1430 0 0 {name=l181 lab=mcus3}
C {lab_pin.sym} 340 1400 0 0 {name=l182 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1400 0 0 {name=MCU3 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy segment} 680 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 1370 0 0 {name=l183 lab=mcus3}
C {lab_pin.sym} 620 1400 0 0 {name=l184 lab=nsg}
C {lab_pin.sym} 660 1430 0 0 {name=l185 lab=mcus4}
C {lab_pin.sym} 660 1400 0 0 {name=l186 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1400 0 0 {name=MCU4 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy segment} 1000 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 1370 0 0 {name=l187 lab=mcus4}
C {lab_pin.sym} 940 1400 0 0 {name=l188 lab=nsg}
C {lab_pin.sym} 980 1430 0 0 {name=l189 lab=mcus5}
C {lab_pin.sym} 980 1400 0 0 {name=l190 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1400 0 0 {name=MCU5 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy segment} 1320 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 1370 0 0 {name=l191 lab=mcus5}
C {lab_pin.sym} 1260 1400 0 0 {name=l192 lab=nsg}
C {lab_pin.sym} 1300 1430 0 0 {name=l193 lab=mcus6}
C {lab_pin.sym} 1300 1400 0 0 {name=l194 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1400 0 0 {name=MCU6 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy segment} 1640 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1370 0 0 {name=l195 lab=mcus6}
C {lab_pin.sym} 1580 1400 0 0 {name=l196 lab=nsg}
C {lab_pin.sym} 1620 1430 0 0 {name=l197 lab=mcus7}
C {lab_pin.sym} 1620 1400 0 0 {name=l198 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MCU7 l=25u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy segment} 40 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1570 0 0 {name=l199 lab=mcus7}
C {lab_pin.sym} -20 1600 0 0 {name=l200 lab=nsg}
C {lab_pin.sym} 20 1630 0 0 {name=l201 lab=vssa}
C {lab_pin.sym} 20 1600 0 0 {name=l202 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1600 0 0 {name=MC1 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy cascode} 360 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 1570 0 0 {name=l203 lab=dref}
C {lab_pin.sym} 300 1600 0 0 {name=l204 lab=ncas}
C {lab_pin.sym} 340 1630 0 0 {name=l205 lab=cpm}
C {lab_pin.sym} 340 1600 0 0 {name=l206 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1600 0 0 {name=MD0 l=150u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS reference, 6 um wide for the width mismatch} 680 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 1630 0 0 {name=l207 lab=prm}
C {lab_pin.sym} 620 1600 0 0 {name=l208 lab=pg}
C {lab_pin.sym} 660 1570 0 0 {name=l209 lab=vdda}
C {lab_pin.sym} 660 1600 0 0 {name=l210 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1600 0 0 {name=MD1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS reference cascode} 1000 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 1630 0 0 {name=l211 lab=dref}
C {lab_pin.sym} 940 1600 0 0 {name=l212 lab=pcas}
C {lab_pin.sym} 980 1570 0 0 {name=l213 lab=prm}
C {lab_pin.sym} 980 1600 0 0 {name=l214 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1600 0 0 {name=MD2 l=150u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I_D, same as the PMOS reference} 1320 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 1630 0 0 {name=l215 lab=idm}
C {lab_pin.sym} 1260 1600 0 0 {name=l216 lab=pg}
C {lab_pin.sym} 1300 1570 0 0 {name=l217 lab=vdda}
C {lab_pin.sym} 1300 1600 0 0 {name=l218 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MD3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I_D cascode} 1640 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1630 0 0 {name=l219 lab=idd}
C {lab_pin.sym} 1580 1600 0 0 {name=l220 lab=pcas}
C {lab_pin.sym} 1620 1570 0 0 {name=l221 lab=idm}
C {lab_pin.sym} 1620 1600 0 0 {name=l222 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MD4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steering to vsum, small to limit injection} 40 1750 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1770 0 0 {name=l223 lab=idd}
C {lab_pin.sym} -20 1800 0 0 {name=l224 lab=deint}
C {lab_pin.sym} 20 1830 0 0 {name=l225 lab=vsum}
C {lab_pin.sym} 20 1800 0 0 {name=l226 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1800 0 0 {name=MD5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steering to vdump} 360 1750 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 1770 0 0 {name=l227 lab=idd}
C {lab_pin.sym} 300 1800 0 0 {name=l228 lab=deint_b}
C {lab_pin.sym} 340 1830 0 0 {name=l229 lab=vdump}
C {lab_pin.sym} 340 1800 0 0 {name=l230 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1800 0 0 {name=MX0 l=19u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate line diode, eight units: low impedance on the gate line, carries its leakage} 680 1750 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 1830 0 0 {name=l231 lab=pg}
C {lab_pin.sym} 620 1800 0 0 {name=l232 lab=pg}
C {lab_pin.sym} 660 1770 0 0 {name=l233 lab=vdda}
C {lab_pin.sym} 660 1800 0 0 {name=l234 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1800 0 0 {name=MF0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {error pair, holds dref at vrst} 1000 1750 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 1770 0 0 {name=l235 lab=vdda}
C {lab_pin.sym} 940 1800 0 0 {name=l236 lab=dref}
C {lab_pin.sym} 980 1830 0 0 {name=l237 lab=ft}
C {lab_pin.sym} 980 1800 0 0 {name=l238 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1800 0 0 {name=MF1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {error pair, sinks the gate line diode current} 1320 1750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 1770 0 0 {name=l239 lab=pg}
C {lab_pin.sym} 1260 1800 0 0 {name=l240 lab=vrst}
C {lab_pin.sym} 1300 1830 0 0 {name=l241 lab=ft}
C {lab_pin.sym} 1300 1800 0 0 {name=l242 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1800 0 0 {name=MT0 l=12u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {error pair tail, sixteen slope units} 1640 1750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1770 0 0 {name=l243 lab=ft}
C {lab_pin.sym} 1580 1800 0 0 {name=l244 lab=nsg}
C {lab_pin.sym} 1620 1830 0 0 {name=l245 lab=vssa}
C {lab_pin.sym} 1620 1800 0 0 {name=l246 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CD l=90u w=90u m=1 model=cap_cmim spiceprefix=X}
T {12 pF, dominant pole of the gate loop} 40 1950 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1970 0 0 {name=l247 lab=dref}
C {lab_pin.sym} 0 2030 0 0 {name=l248 lab=vssa}
