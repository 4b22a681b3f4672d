Corlex integrating amplifier, loop gain in the reset configuration

.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
* The AC stimulus rides on the bias cell's own vrst.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xbias vdda 0 ibias_wlr ibias_amp ibias_slope ibias_cmp ibias_pre vrst_bias vdump bias
xwlr_load ibias_wlr ibias_wlr 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
xpre_load ibias_pre ibias_pre 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
vrst vrst vrst_bias dc 0 ac 1

* CONTROLS IN RESET
vrst_on rst 0 {vddd}
vrst_b rst_b 0 0
vped ped 0 0
vped_b ped_b 0 {vddd}
vdeint deint 0 0
vdeint_b deint_b 0 {vddd}

* DEVICE AND LOAD
xint vdda 0 vsum vout vrst vdump rst rst_b ped ped_b deint deint_b ibias_amp ibias_slope integrator
xcmp vdda 0 vout vsum az az_b cmp ibias_cmp comparator
vaz az 0 {vddd}
vaz_b az_b 0 0
xbuf cmp_buf cmp vddd 0 sg13g2_buf_1
cwire_out vout 0 200f
cwire_sum vsum 0 500f

* The reset switch is inside the cell, so the loop cannot be opened without
* leaving C_INT across the break. The loop gain is taken from the unity-gain
* closed loop instead, T = v(vsum) / (v(vrst) - v(vsum)), which is exact for a
* differential input stage and includes the switch resistance.
.control
set num_threads=1
save vsum vrst
ac dec 40 1 1g
let loop = v(vsum) / (v(vrst) - v(vsum))
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac dc_gain find mag at=10
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase when mag=0 fall=1
let pm = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "phase_margin_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain"
.endc
.end
