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
C {opin.sym} -200 -320 0 0 {name=p5 lab=out}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=naz}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=vrst}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ibias diode, lower half of a self-cascode} -60 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l100 lab=ibias_mid}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l102 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l103 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M22 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {upper half, wide so M1 keeps a small Vds} 190 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 -30 0 0 {name=l104 lab=ibias}
C {lab_pin.sym} 230 0 0 0 {name=l105 lab=ibias}
C {lab_pin.sym} 270 30 0 0 {name=l106 lab=ibias_mid}
C {lab_pin.sym} 270 0 0 0 {name=l107 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail I_B, 1:1 copy of M1} 440 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -30 0 0 {name=l108 lab=tail_mid}
C {lab_pin.sym} 480 0 0 0 {name=l109 lab=ibias}
C {lab_pin.sym} 520 30 0 0 {name=l110 lab=vssa}
C {lab_pin.sym} 520 0 0 0 {name=l111 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M23 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail self-cascode, 1:1 copy of M22} 690 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 -30 0 0 {name=l112 lab=tail}
C {lab_pin.sym} 730 0 0 0 {name=l113 lab=ibias}
C {lab_pin.sym} 770 30 0 0 {name=l114 lab=tail_mid}
C {lab_pin.sym} 770 0 0 0 {name=l115 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {null tail, one side; the resistor, not this current, sets g_null} 940 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l116 lab=nsrc_n}
C {lab_pin.sym} 980 0 0 0 {name=l117 lab=ibias}
C {lab_pin.sym} 1020 30 0 0 {name=l118 lab=vssa}
C {lab_pin.sym} 1020 0 0 0 {name=l119 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=M24 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {null tail, reference side} 1190 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1270 -30 0 0 {name=l120 lab=nsrc_p}
C {lab_pin.sym} 1230 0 0 0 {name=l121 lab=ibias}
C {lab_pin.sym} 1270 30 0 0 {name=l122 lab=vssa}
C {lab_pin.sym} 1270 0 0 0 {name=l123 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M4 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input, W/L 20 keeps the stack under 0.49 V inputs} 1440 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l124 lab=leg_p}
C {lab_pin.sym} 1480 0 0 0 {name=l125 lab=inp}
C {lab_pin.sym} 1520 30 0 0 {name=l126 lab=src_p}
C {lab_pin.sym} 1520 0 0 0 {name=l127 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input, W/L 20 keeps the stack under 0.49 V inputs} -60 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l128 lab=leg_n}
C {lab_pin.sym} -20 200 0 0 {name=l129 lab=inn}
C {lab_pin.sym} 20 230 0 0 {name=l130 lab=src_n}
C {lab_pin.sym} 20 200 0 0 {name=l131 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=M6 l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first degeneration diode, L 16 um: low threshold at slow_cold, 3 phiT of Vds at fast_hot keeps K flat} 190 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 170 0 0 {name=l132 lab=src_p}
C {lab_pin.sym} 230 200 0 0 {name=l133 lab=src_p}
C {lab_pin.sym} 270 230 0 0 {name=l134 lab=deg_p}
C {lab_pin.sym} 270 200 0 0 {name=l135 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M7 l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first degeneration diode, L 16 um: low threshold at slow_cold, 3 phiT of Vds at fast_hot keeps K flat} 440 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 170 0 0 {name=l136 lab=src_n}
C {lab_pin.sym} 480 200 0 0 {name=l137 lab=src_n}
C {lab_pin.sym} 520 230 0 0 {name=l138 lab=deg_n}
C {lab_pin.sym} 520 200 0 0 {name=l139 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=M25 l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second degeneration diode, same size} 690 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 170 0 0 {name=l140 lab=deg_p}
C {lab_pin.sym} 730 200 0 0 {name=l141 lab=deg_p}
C {lab_pin.sym} 770 230 0 0 {name=l142 lab=tail}
C {lab_pin.sym} 770 200 0 0 {name=l143 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M26 l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second degeneration diode, same size} 940 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 170 0 0 {name=l144 lab=deg_n}
C {lab_pin.sym} 980 200 0 0 {name=l145 lab=deg_n}
C {lab_pin.sym} 1020 230 0 0 {name=l146 lab=tail}
C {lab_pin.sym} 1020 200 0 0 {name=l147 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 200 0 0 {name=M8 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bump, equal to the input device, swept for flat Gm} 1190 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 1270 170 0 0 {name=l148 lab=bump_mid}
C {lab_pin.sym} 1230 200 0 0 {name=l149 lab=inp}
C {lab_pin.sym} 1270 230 0 0 {name=l150 lab=bump_src}
C {lab_pin.sym} 1270 200 0 0 {name=l151 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M9 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bump, equal to the input device, swept for flat Gm} 1440 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 170 0 0 {name=l152 lab=vdda}
C {lab_pin.sym} 1480 200 0 0 {name=l153 lab=inn}
C {lab_pin.sym} 1520 230 0 0 {name=l154 lab=bump_mid}
C {lab_pin.sym} 1520 200 0 0 {name=l155 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M10 l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bump degeneration, equal to the leg diodes} -60 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l156 lab=bump_src}
C {lab_pin.sym} -20 400 0 0 {name=l157 lab=bump_src}
C {lab_pin.sym} 20 430 0 0 {name=l158 lab=bump_deg}
C {lab_pin.sym} 20 400 0 0 {name=l159 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=M27 l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second bump degeneration diode, same size} 190 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 370 0 0 {name=l160 lab=bump_deg}
C {lab_pin.sym} 230 400 0 0 {name=l161 lab=bump_deg}
C {lab_pin.sym} 270 430 0 0 {name=l162 lab=tail}
C {lab_pin.sym} 270 400 0 0 {name=l163 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=M11 l=3u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {leg load, W/L 27 keeps the input drain 3 phiT above its source at 2 nA, fast_hot} 440 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 430 0 0 {name=l164 lab=leg_p}
C {lab_pin.sym} 480 400 0 0 {name=l165 lab=leg_p}
C {lab_pin.sym} 520 370 0 0 {name=l166 lab=vdda}
C {lab_pin.sym} 520 400 0 0 {name=l167 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 400 0 0 {name=M12 l=3u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {leg load, W/L 27 keeps the input drain 3 phiT above its source at 2 nA, fast_hot} 690 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 430 0 0 {name=l168 lab=leg_n}
C {lab_pin.sym} 730 400 0 0 {name=l169 lab=leg_n}
C {lab_pin.sym} 770 370 0 0 {name=l170 lab=vdda}
C {lab_pin.sym} 770 400 0 0 {name=l171 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M13 l=3u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output source, 1:1 with M11} 940 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 430 0 0 {name=l172 lab=src_mirror}
C {lab_pin.sym} 980 400 0 0 {name=l173 lab=leg_p}
C {lab_pin.sym} 1020 370 0 0 {name=l174 lab=vdda}
C {lab_pin.sym} 1020 400 0 0 {name=l175 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 400 0 0 {name=M14 l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode on vrst, output conductance} 1190 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1270 430 0 0 {name=l176 lab=out}
C {lab_pin.sym} 1230 400 0 0 {name=l177 lab=vrst}
C {lab_pin.sym} 1270 370 0 0 {name=l178 lab=src_mirror}
C {lab_pin.sym} 1270 400 0 0 {name=l179 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M15 l=3u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of the inn leg, 1:1 with M12} 1440 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 430 0 0 {name=l180 lab=turn_mirror}
C {lab_pin.sym} 1480 400 0 0 {name=l181 lab=leg_n}
C {lab_pin.sym} 1520 370 0 0 {name=l182 lab=vdda}
C {lab_pin.sym} 1520 400 0 0 {name=l183 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M16 l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode on vrst, matches Vsd of M13} -60 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 630 0 0 {name=l184 lab=turn}
C {lab_pin.sym} -20 600 0 0 {name=l185 lab=vrst}
C {lab_pin.sym} 20 570 0 0 {name=l186 lab=turn_mirror}
C {lab_pin.sym} 20 600 0 0 {name=l187 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=M17 l=3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turnaround diode} 190 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 570 0 0 {name=l188 lab=turn}
C {lab_pin.sym} 230 600 0 0 {name=l189 lab=turn}
C {lab_pin.sym} 270 630 0 0 {name=l190 lab=vssa}
C {lab_pin.sym} 270 600 0 0 {name=l191 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M18 l=3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output sink, 1:1 with M17} 440 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 570 0 0 {name=l192 lab=sink_mirror}
C {lab_pin.sym} 480 600 0 0 {name=l193 lab=turn}
C {lab_pin.sym} 520 630 0 0 {name=l194 lab=vssa}
C {lab_pin.sym} 520 600 0 0 {name=l195 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 600 0 0 {name=M19 l=3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {regulated cascode, output conductance} 690 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 570 0 0 {name=l196 lab=out}
C {lab_pin.sym} 730 600 0 0 {name=l197 lab=boost}
C {lab_pin.sym} 770 630 0 0 {name=l198 lab=sink_mirror}
C {lab_pin.sym} 770 600 0 0 {name=l199 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M28 l=3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {booster load, half from each leg so it holds over Vd} 940 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 630 0 0 {name=l200 lab=boost}
C {lab_pin.sym} 980 600 0 0 {name=l201 lab=leg_p}
C {lab_pin.sym} 1020 570 0 0 {name=l202 lab=vdda}
C {lab_pin.sym} 1020 600 0 0 {name=l203 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 600 0 0 {name=M29 l=3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {booster load, half from each leg so it holds over Vd} 1190 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1270 630 0 0 {name=l204 lab=boost}
C {lab_pin.sym} 1230 600 0 0 {name=l205 lab=leg_n}
C {lab_pin.sym} 1270 570 0 0 {name=l206 lab=vdda}
C {lab_pin.sym} 1270 600 0 0 {name=l207 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M30 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {booster, L 8 um for loop gain at fast_hot; NMOS gds is too high for a plain cascode} 1440 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 570 0 0 {name=l208 lab=boost}
C {lab_pin.sym} 1480 600 0 0 {name=l209 lab=sink_mirror}
C {lab_pin.sym} 1520 630 0 0 {name=l210 lab=vssa}
C {lab_pin.sym} 1520 600 0 0 {name=l211 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M20 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {null pair on naz, 2 of its 4.5 um reach the leg} -60 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l212 lab=leg_n}
C {lab_pin.sym} -20 800 0 0 {name=l213 lab=naz}
C {lab_pin.sym} 20 830 0 0 {name=l214 lab=nsrc_n}
C {lab_pin.sym} 20 800 0 0 {name=l215 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 800 0 0 {name=M21 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {null pair reference side} 190 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 770 0 0 {name=l216 lab=leg_p}
C {lab_pin.sym} 230 800 0 0 {name=l217 lab=vrst}
C {lab_pin.sym} 270 830 0 0 {name=l218 lab=nsrc_p}
C {lab_pin.sym} 270 800 0 0 {name=l219 lab=vssa}
C {sg13g2_pr/rhigh.sym} 500 800 0 0 {name=R1 w=0.5e-6 l=1000e-6 m=1 b=0 model=rhigh body=vssa spiceprefix=X}
T {null degeneration, 3.2 MOhm: wide slew range with no DC drop} 540 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 770 0 0 {name=l222 lab=nsrc_n}
C {lab_pin.sym} 500 830 0 0 {name=l223 lab=nsrc_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 800 0 0 {name=M31 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {rest to vdda, so tau stays near 10 us at slow_cold} 690 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 770 0 0 {name=l224 lab=vdda}
C {lab_pin.sym} 730 800 0 0 {name=l225 lab=naz}
C {lab_pin.sym} 770 830 0 0 {name=l226 lab=nsrc_n}
C {lab_pin.sym} 770 800 0 0 {name=l227 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M32 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference side, same split} 940 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 770 0 0 {name=l228 lab=vdda}
C {lab_pin.sym} 980 800 0 0 {name=l229 lab=vrst}
C {lab_pin.sym} 1020 830 0 0 {name=l230 lab=nsrc_p}
C {lab_pin.sym} 1020 800 0 0 {name=l231 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=C1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
T {C_AZ 1 pF, holds the null for 26 us} 30 690 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 670 0 0 {name=l220 lab=naz}
C {lab_pin.sym} 0 730 0 0 {name=l221 lab=vssa}
