v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 160 -800 0 1 {name=p1 lab=vdda}
C {iopin.sym} 160 120 0 1 {name=p2 lab=vssa}
C {ipin.sym} 480 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} 1120 -560 0 1 {name=p4 lab=inn}
C {opin.sym} 2120 -350 0 0 {name=p5 lab=out}
C {iopin.sym} 3340 -130 0 0 {name=p6 lab=naz}
C {ipin.sym} 1890 -500 0 0 {name=p7 lab=vrst}
C {ipin.sym} 260 -190 0 0 {name=p8 lab=ibias}
T {WIDE-LINEAR-RANGE TRANSCONDUCTOR} 160 -960 0 0 0.5 0.5 {}
N 160 -800 3140 -800 {lab=vdda}
N 160 120 3340 120 {lab=vssa}
T {BIAS} 160 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 1 {name=M1 l=72u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l100 lab=vssa}
T {ibias diode, lower half of a self-cascode;
W/L 1/6 keeps the gate above 0.1 V at fast_hot,
864 um2 so the tail ratio holds over mismatch} 315 -10 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -140 0 1 {name=M22 l=1u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -140 0 0 {name=l101 lab=vssa}
T {upper half, wide so M1 keeps a small Vds} 315 -150 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M2 l=72u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 0 0 1 {name=l102 lab=vssa}
T {tail I_B, 1:1 copy of M1, interleaved with it} 870 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -140 0 0 {name=M23 l=1u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -140 0 1 {name=l103 lab=vssa}
T {tail self-cascode, 1:1 copy of M22} 870 -150 0 0 0.15 0.15 {}
N 260 -190 400 -190 {lab=ibias}
N 400 -190 400 -170 {lab=ibias}
N 400 -190 520 -190 {lab=ibias}
N 520 -190 520 -140 {lab=ibias}
N 440 -140 480 -140 {lab=ibias}
N 480 -140 520 -140 {lab=ibias}
N 520 -140 760 -140 {lab=ibias}
N 480 -140 480 0 {lab=ibias}
N 440 0 480 0 {lab=ibias}
N 480 0 760 0 {lab=ibias}
N 400 -110 400 -30 {lab=ibias_mid}
C {lab_wire.sym} 400 -70 0 0 {name=l1 lab=ibias_mid}
N 800 -110 800 -30 {lab=tail_mid}
C {lab_wire.sym} 800 -70 0 1 {name=l2 lab=tail_mid}
N 400 30 400 120 {lab=vssa}
N 800 30 800 120 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 0 0 0 {name=M3 l=16u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 0 0 0 {name=l104 lab=ibias}
C {lab_pin.sym} 3060 0 0 1 {name=l105 lab=vssa}
T {null tail, one side; the resistor,
not this current, sets g_null} 3070 55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 0 0 0 {name=M24 l=16u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 0 0 0 {name=l106 lab=ibias}
C {lab_pin.sym} 2680 0 0 1 {name=l107 lab=vssa}
T {null tail, reference side} 2690 55 0 0 0.15 0.15 {}
T {INPUT PAIR} 540 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -560 0 0 {name=M4 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -560 0 1 {name=l108 lab=vssa}
T {input, W/L 20 keeps the stack
under 0.49 V inputs} 530 -610 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -560 0 1 {name=M5 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -560 0 0 {name=l109 lab=vssa}
T {input, W/L 20 keeps the stack
under 0.49 V inputs} 1070 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -420 0 0 {name=M6 l=16u w=18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -420 0 1 {name=l110 lab=vssa}
T {first degeneration diode, 18/16 um: L 16 for
a low threshold at slow_cold, W/L 1.1 gives the
tail its headroom at 2 uA with best-case resistors} 530 -470 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -420 0 1 {name=M7 l=16u w=18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -420 0 0 {name=l111 lab=vssa}
T {first degeneration diode, 18/16 um: L 16 for
a low threshold at slow_cold, W/L 1.1 gives the
tail its headroom at 2 uA with best-case resistors} 1070 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -280 0 0 {name=M25 l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -280 0 1 {name=l112 lab=vssa}
T {second degeneration diode, 12/16 um:
W/L 0.75 keeps 3 phiT of Vds at fast_hot;
wider, it raises the input kick at slow_cold} 530 -320 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -280 0 1 {name=M26 l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -280 0 0 {name=l113 lab=vssa}
T {second degeneration diode, 12/16 um:
W/L 0.75 keeps 3 phiT of Vds at fast_hot;
wider, it raises the input kick at slow_cold} 1070 -320 0 0 0.15 0.15 {}
N 480 -560 560 -560 {lab=inp}
N 1040 -560 1120 -560 {lab=inn}
N 600 -530 600 -480 {lab=src_p}
N 600 -480 600 -450 {lab=src_p}
N 600 -480 540 -480 {lab=src_p}
N 540 -480 540 -420 {lab=src_p}
N 540 -420 560 -420 {lab=src_p}
C {lab_wire.sym} 600 -505 0 0 {name=l3 lab=src_p}
N 600 -390 600 -340 {lab=deg_p}
N 600 -340 600 -310 {lab=deg_p}
N 600 -340 540 -340 {lab=deg_p}
N 540 -340 540 -280 {lab=deg_p}
N 540 -280 560 -280 {lab=deg_p}
C {lab_wire.sym} 600 -365 0 0 {name=l4 lab=deg_p}
N 1000 -530 1000 -480 {lab=src_n}
N 1000 -480 1000 -450 {lab=src_n}
N 1000 -480 1060 -480 {lab=src_n}
N 1060 -480 1060 -420 {lab=src_n}
N 1060 -420 1040 -420 {lab=src_n}
C {lab_wire.sym} 1000 -505 0 1 {name=l5 lab=src_n}
N 1000 -390 1000 -340 {lab=deg_n}
N 1000 -340 1000 -310 {lab=deg_n}
N 1000 -340 1060 -340 {lab=deg_n}
N 1060 -340 1060 -280 {lab=deg_n}
N 1060 -280 1040 -280 {lab=deg_n}
C {lab_wire.sym} 1000 -365 0 1 {name=l6 lab=deg_n}
N 600 -250 600 -210 {lab=tail}
N 600 -210 800 -210 {lab=tail}
N 800 -210 1000 -210 {lab=tail}
N 1000 -210 1400 -210 {lab=tail}
N 1000 -250 1000 -210 {lab=tail}
N 1400 -250 1400 -210 {lab=tail}
N 800 -210 800 -170 {lab=tail}
C {lab_wire.sym} 700 -210 0 0 {name=l7 lab=tail}
T {BUMP} 1300 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -560 0 0 {name=M9 l=2u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -560 0 0 {name=l114 lab=inn}
C {lab_pin.sym} 1400 -560 0 1 {name=l115 lab=vssa}
T {bump, one 12 um finger on inn:
centres the bump near +36 mV of vd
at tt, so Gm leans against the log
diode at 2 uA} 1470 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -700 0 0 {name=M8 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -700 0 0 {name=l116 lab=inp}
C {lab_pin.sym} 1400 -700 0 1 {name=l117 lab=vssa}
T {bump, four input-device fingers on inp, on top,
so at 2 nA it is a weak follower and draws no
gate current from vin} 1470 -770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -420 0 0 {name=M10 l=16u w=18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -420 0 1 {name=l118 lab=vssa}
T {bump degeneration, equal to
the first leg diodes} 1470 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -280 0 0 {name=M27 l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -280 0 1 {name=l119 lab=vssa}
T {second bump degeneration diode,
equal to the second leg diodes} 1470 -320 0 0 0.15 0.15 {}
N 1400 -800 1400 -730 {lab=vdda}
N 1400 -670 1400 -590 {lab=bump_mid}
C {lab_wire.sym} 1400 -630 0 0 {name=l8 lab=bump_mid}
N 1400 -530 1400 -480 {lab=bump_src}
N 1400 -480 1400 -450 {lab=bump_src}
N 1400 -480 1340 -480 {lab=bump_src}
N 1340 -480 1340 -420 {lab=bump_src}
N 1340 -420 1360 -420 {lab=bump_src}
C {lab_wire.sym} 1400 -505 0 0 {name=l9 lab=bump_src}
N 1400 -390 1400 -340 {lab=bump_deg}
N 1400 -340 1400 -310 {lab=bump_deg}
N 1400 -340 1340 -340 {lab=bump_deg}
N 1340 -340 1340 -280 {lab=bump_deg}
N 1340 -280 1360 -280 {lab=bump_deg}
C {lab_wire.sym} 1400 -365 0 0 {name=l10 lab=bump_deg}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -700 0 0 {name=M11 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -700 0 1 {name=l120 lab=vdda}
T {leg load, W/L 60 keeps the input drain
2.6 phiT above its source at 2 nA, ff, 1.08 V, 85 C} 530 -750 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -700 0 1 {name=M12 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -700 0 0 {name=l121 lab=vdda}
T {leg load, W/L 60 keeps the input drain
2.6 phiT above its source at 2 nA, ff, 1.08 V, 85 C} 1070 -750 0 0 0.15 0.15 {}
N 600 -800 600 -730 {lab=vdda}
N 1000 -800 1000 -730 {lab=vdda}
N 600 -670 600 -640 {lab=leg_p}
N 600 -640 600 -590 {lab=leg_p}
N 600 -640 540 -640 {lab=leg_p}
N 540 -640 540 -700 {lab=leg_p}
N 540 -700 560 -700 {lab=leg_p}
C {lab_wire.sym} 600 -615 0 0 {name=l11 lab=leg_p}
N 1000 -670 1000 -640 {lab=leg_n}
N 1000 -640 1000 -590 {lab=leg_n}
N 1000 -640 1060 -640 {lab=leg_n}
N 1060 -640 1060 -700 {lab=leg_n}
N 1060 -700 1040 -700 {lab=leg_n}
C {lab_wire.sym} 1000 -615 0 1 {name=l12 lab=leg_n}
T {OUTPUT} 1760 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -700 0 0 {name=M13 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -700 0 0 {name=l122 lab=leg_p}
C {lab_pin.sym} 2060 -700 0 1 {name=l123 lab=vdda}
T {output source, 1:1 with M11} 2070 -785 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -560 0 0 {name=M14 l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -560 0 1 {name=l124 lab=vdda}
T {cascode on vrst, output conductance} 2125 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -700 0 1 {name=M15 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -700 0 1 {name=l125 lab=leg_n}
C {lab_pin.sym} 1800 -700 0 0 {name=l126 lab=vdda}
T {copy of the inn leg, 1:1 with M12} 1810 -785 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -560 0 1 {name=M16 l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -560 0 0 {name=l127 lab=vdda}
T {cascode on vrst, matches Vsd of M13} 1810 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 1 {name=M17 l=12u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l128 lab=vssa}
T {turnaround diode, 192 um2 so the
inn leg keeps its share of Gm over mismatch} 1790 60 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 0 0 0 {name=M18 l=12u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 1 {name=l129 lab=vssa}
T {output sink, 1:1 with M17, interleaved} 2075 55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -140 0 1 {name=M19 l=3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -140 0 0 {name=l130 lab=vssa}
T {regulated cascode,
output conductance} 2110 -125 0 0 0.15 0.15 {}
N 1800 -800 1800 -730 {lab=vdda}
N 2060 -800 2060 -730 {lab=vdda}
N 1800 -670 1800 -590 {lab=turn_mirror}
C {lab_wire.sym} 1800 -630 0 0 {name=l13 lab=turn_mirror}
N 2060 -670 2060 -590 {lab=src_mirror}
C {lab_wire.sym} 2060 -630 0 1 {name=l14 lab=src_mirror}
N 1840 -560 1930 -560 {lab=vrst}
N 1930 -560 2020 -560 {lab=vrst}
N 1930 -560 1930 -500 {lab=vrst}
N 1930 -500 1890 -500 {lab=vrst}
N 1800 -530 1800 -60 {lab=turn}
N 1800 -60 1800 -30 {lab=turn}
N 1800 -60 1930 -60 {lab=turn}
N 1930 -60 1930 0 {lab=turn}
N 1840 0 1930 0 {lab=turn}
N 1930 0 2020 0 {lab=turn}
C {lab_wire.sym} 1800 -300 0 0 {name=l15 lab=turn}
N 2060 -530 2060 -350 {lab=out}
N 2060 -350 2060 -170 {lab=out}
N 2060 -350 2120 -350 {lab=out}
N 2060 -110 2060 -70 {lab=sink_mirror}
N 2060 -70 2060 -30 {lab=sink_mirror}
N 2060 -70 2240 -70 {lab=sink_mirror}
N 2240 -70 2240 0 {lab=sink_mirror}
N 2240 0 2280 0 {lab=sink_mirror}
C {lab_wire.sym} 2170 -70 0 0 {name=l16 lab=sink_mirror}
N 1800 30 1800 120 {lab=vssa}
N 2060 30 2060 120 {lab=vssa}
T {BOOSTER} 2180 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -700 0 0 {name=M28 l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -700 0 0 {name=l131 lab=leg_p}
C {lab_pin.sym} 2220 -700 0 1 {name=l132 lab=vdda}
T {booster load, half from each leg
so it holds over Vd} 2230 -785 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -700 0 0 {name=M29 l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -700 0 0 {name=l133 lab=leg_n}
C {lab_pin.sym} 2420 -700 0 1 {name=l134 lab=vdda}
T {booster load, half from each leg
so it holds over Vd} 2430 -785 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=M30 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 0 0 1 {name=l135 lab=vssa}
T {booster, L 8 um for loop gain at fast_hot;
NMOS gds is too high for a plain cascode} 2390 -20 0 0 0.15 0.15 {}
N 2220 -800 2220 -730 {lab=vdda}
N 2420 -800 2420 -730 {lab=vdda}
N 2220 -670 2220 -630 {lab=boost}
N 2220 -630 2320 -630 {lab=boost}
N 2320 -630 2420 -630 {lab=boost}
N 2420 -630 2420 -670 {lab=boost}
N 2320 -630 2320 -140 {lab=boost}
N 2320 -140 2320 -30 {lab=boost}
N 2320 -140 2100 -140 {lab=boost}
C {lab_wire.sym} 2320 -400 0 1 {name=l17 lab=boost}
N 2320 30 2320 120 {lab=vssa}
T {NULL PAIR} 2580 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -560 0 1 {name=M20 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -560 0 0 {name=l136 lab=vssa}
C {lab_pin.sym} 2980 -630 0 0 {name=l137 lab=leg_n}
T {null pair on naz, 2 of its
4.5 um reach the leg} 3070 -455 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 -560 0 0 {name=M21 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -560 0 1 {name=l138 lab=vssa}
C {lab_pin.sym} 2760 -630 0 1 {name=l139 lab=leg_p}
T {null pair reference side} 2690 -455 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 3240 -300 0 0 {name=R1 w=0.5e-6 l=1000e-6 m=1 b=0 model=rhigh body=vssa spiceprefix=X}
T {null degeneration, 3.2 MOhm:
wide slew range with no DC drop} 3255 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -560 0 0 {name=M31 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 -560 0 1 {name=l140 lab=vssa}
T {rest to vdda, so tau stays
near 10 us at slow_cold} 3210 -600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 -560 0 1 {name=M32 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 -560 0 0 {name=l141 lab=vssa}
T {reference side, same split} 2610 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3340 -60 0 1 {name=C1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
T {C_AZ 1 pF, holds the null for 26 us} 3360 -20 0 0 0.15 0.15 {}
N 2600 -800 2600 -590 {lab=vdda}
N 3140 -800 3140 -590 {lab=vdda}
N 2760 -590 2760 -630 {lab=leg_p}
N 2980 -590 2980 -630 {lab=leg_n}
N 2640 -560 2720 -560 {lab=vrst}
C {lab_wire.sym} 2680 -560 0 0 {name=l18 lab=vrst}
N 3020 -560 3100 -560 {lab=naz}
C {lab_wire.sym} 3060 -560 0 0 {name=l19 lab=naz}
N 2600 -530 2600 -480 {lab=nsrc_p}
N 2600 -480 2680 -480 {lab=nsrc_p}
N 2680 -480 2760 -480 {lab=nsrc_p}
N 2760 -480 2760 -530 {lab=nsrc_p}
N 2680 -480 2680 -270 {lab=nsrc_p}
N 2680 -270 2680 -30 {lab=nsrc_p}
N 2680 -270 3240 -270 {lab=nsrc_p}
C {lab_wire.sym} 2680 -400 0 0 {name=l20 lab=nsrc_p}
N 2980 -530 2980 -480 {lab=nsrc_n}
N 2980 -480 3060 -480 {lab=nsrc_n}
N 3060 -480 3140 -480 {lab=nsrc_n}
N 3140 -480 3140 -530 {lab=nsrc_n}
N 3060 -480 3060 -330 {lab=nsrc_n}
N 3060 -330 3060 -30 {lab=nsrc_n}
N 3060 -330 3240 -330 {lab=nsrc_n}
C {lab_wire.sym} 3060 -400 0 1 {name=l21 lab=nsrc_n}
N 2680 30 2680 120 {lab=vssa}
N 3060 30 3060 120 {lab=vssa}
N 3340 -90 3340 -130 {lab=naz}
N 3340 -30 3340 120 {lab=vssa}
