Corlex precharge buffer, loop gain with pre open and with pre closed onto inp
* KLU: the default sparse solver failed the pre-closed operating point at tt and slow_cold, and
* where it converged it could leave the bias cell off its own point (bench solver note).
.option method=gear reltol=1e-4 klu

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* BIAS CELL AND THE LOADS OF ITS OTHER OUTPUTS
xbias vdda 0 ibias_wlr ibias_amp ibias_slope ibias_cmp ibias_pre vrst vdump bias
xamp_load ibias_amp ibias_amp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xcmp_load ibias_cmp ibias_cmp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xslope_load ibias_slope ibias_slope 0 0 sg13_lv_nmos w=1u l=67u ng=1 m=1

* LOG PAIR AND BENCH SOURCES
.param input_na = 2
vtarget target 0 {input_na}
.include $ROOT/benches/include/sources.spice
xlog vdda vin vref logpair

* BUFFER AND ITS LOAD
* The AC stimulus rides on the log pair's own vin level.
vstimulus vin vin_buffer dc 0 ac 1
xpre vdda 0 vin_buffer inp pre pre_b ibias_pre precharge
xswitches vdda 0 vin vref inp inn gm_out naz vdump vdump
+ 0 vddd sel_ref sel_ref_b az_gm az_gm_b 0 vddd park park_b switches
xwlr vdda 0 inp inn gm_out naz vrst ibias_wlr wlr
cw_vin vin 0 30f
cw_inp inp 0 15f
cw_inn inn 0 15f
cw_gm_out gm_out 0 20f
cw_naz naz 0 10f

* naz holds the level of the last auto-zero once az_gm opens. The bench sets that level through
* 1 TOhm, since a floating gate node leaves the operating point undefined.
vhold hold 0 0
rhold hold naz 1e12

* CONTROLS
vpre pre 0 0
vpre_b pre_b 0 {vddd}
vsel_ref sel_ref 0 {vddd}
vsel_ref_b sel_ref_b 0 0
vaz az_gm 0 {vddd}
vaz_b az_gm_b 0 0
vpark park 0 0
vpark_b park_b 0 {vddd}

* The feedback wire of the buffer is inside the cell, so the loop cannot be opened without
* editing the cell. The loop gain is taken from the unity-gain closed loop instead,
* T = v(out) / (v(vin_buffer) - v(out)), as the integrating amplifier's bench does.
.control
set num_threads=1
save vddd vin_buffer xpre.out naz
op
let supply = v(vddd)
set high = "$&supply"

* PRE OPEN AND PRE CLOSED AT 2 NA AND 2 UA
* Pre open is the auto-zero state, with inp on vref. Pre closed is the precharge state, with
* naz held at its auto-zero level and the WLR parked on vdump.
alter vtarget dc = 2
alter vhold dc = 0
alter vaz dc = $high
alter vaz_b dc = 0
alter vpark dc = 0
alter vpark_b dc = $high
alter vsel_ref dc = $high
alter vsel_ref_b dc = 0
alter vpre dc = 0
alter vpre_b dc = $high
op
let stored = v(naz)
set naz_level = "$&stored"

ac dec 40 100 1g
let loop = v(xpre.out) / (v(vin_buffer) - v(xpre.out))
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf when magnitude = 0 fall = 1
meas ac phase_ugf find phase when magnitude = 0 fall = 1
let margin = 180 + phase_ugf
let crossing = ugf / 1e6
set margin_open_2n = "$&margin"
set ugf_open_2n = "$&crossing"

alter vhold dc = $naz_level
alter vaz dc = 0
alter vaz_b dc = $high
alter vpark dc = $high
alter vpark_b dc = 0
alter vsel_ref dc = 0
alter vsel_ref_b dc = $high
alter vpre dc = $high
alter vpre_b dc = 0
ac dec 40 100 1g
let loop = v(xpre.out) / (v(vin_buffer) - v(xpre.out))
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf when magnitude = 0 fall = 1
meas ac phase_ugf find phase when magnitude = 0 fall = 1
let margin = 180 + phase_ugf
let crossing = ugf / 1e6
set margin_closed_2n = "$&margin"
set ugf_closed_2n = "$&crossing"

alter vtarget dc = 2000
alter vhold dc = 0
alter vaz dc = $high
alter vaz_b dc = 0
alter vpark dc = 0
alter vpark_b dc = $high
alter vsel_ref dc = $high
alter vsel_ref_b dc = 0
alter vpre dc = 0
alter vpre_b dc = $high
op
let stored = v(naz)
set naz_level = "$&stored"

ac dec 40 100 1g
let loop = v(xpre.out) / (v(vin_buffer) - v(xpre.out))
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf when magnitude = 0 fall = 1
meas ac phase_ugf find phase when magnitude = 0 fall = 1
let margin = 180 + phase_ugf
let crossing = ugf / 1e6
set margin_open_2u = "$&margin"
set ugf_open_2u = "$&crossing"

alter vhold dc = $naz_level
alter vaz dc = 0
alter vaz_b dc = $high
alter vpark dc = $high
alter vpark_b dc = 0
alter vsel_ref dc = 0
alter vsel_ref_b dc = $high
alter vpre dc = $high
alter vpre_b dc = 0
ac dec 40 100 1g
let loop = v(xpre.out) / (v(vin_buffer) - v(xpre.out))
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf when magnitude = 0 fall = 1
meas ac phase_ugf find phase when magnitude = 0 fall = 1
let margin = 180 + phase_ugf
let crossing = ugf / 1e6
set margin_closed_2u = "$&margin"
set ugf_closed_2u = "$&crossing"

* FIGURES
let open = vector(2)
let open[0] = $margin_open_2n
let open[1] = $margin_open_2u
let closed = vector(2)
let closed[0] = $margin_closed_2n
let closed[1] = $margin_closed_2u
let phase_margin_open_deg = vecmin(open)
let phase_margin_closed_deg = vecmin(closed)
echo "margin_open_2n_deg = $margin_open_2n"
echo "margin_open_2u_deg = $margin_open_2u"
echo "margin_closed_2n_deg = $margin_closed_2n"
echo "margin_closed_2u_deg = $margin_closed_2u"
echo "ugf_open_2n_mhz = $ugf_open_2n"
echo "ugf_open_2u_mhz = $ugf_open_2u"
echo "ugf_closed_2n_mhz = $ugf_closed_2n"
echo "ugf_closed_2u_mhz = $ugf_closed_2u"
echo "phase_margin_open_deg = $&phase_margin_open_deg"
echo "phase_margin_closed_deg = $&phase_margin_closed_deg"
.endc
.end
