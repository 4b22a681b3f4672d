Corlex integrator, the real excursion from the real bias

.option method=gear reltol=1e-4 rshunt=1e13

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* BIAS AND ITS LOADS
* The WLR and precharge bias lines end in NMOS diodes of their own cells' size.
xbias vdda 0 ibias_wlr ibias_amp ibias_slope ibias_cmp ibias_pre vrst vdump bias
vmeter_slope ibias_slope load_slope 0
xwlr_load ibias_wlr ibias_wlr 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
xpre_load ibias_pre ibias_pre 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* CONTROLS
* Each control comes from its own kit buffer, driven through 2 kOhm, with rst
* opening one clock before az and 128 clocks of integration.
.subckt drive out in vddd
rin in a 2k
xbuf out a vddd 0 sg13g2_buf_1
.ends
.param t_rst = 3.0u t_az = 3.2u t_int = 3.6u t_deint = 29.2u t_end = 84u
.param hi = {vddd}
vrst_src rst_s 0 pwl(0 {hi} {t_rst} {hi} {t_rst+1n} 0)
vrst_b_src rst_b_s 0 pwl(0 0 {t_rst} 0 {t_rst+1n} {hi})
vaz_src az_s 0 pwl(0 {hi} {t_az} {hi} {t_az+1n} 0)
vaz_b_src az_b_s 0 pwl(0 0 {t_az} 0 {t_az+1n} {hi})
vped_src ped_s 0 pwl(0 0 {t_int} 0 {t_int+1n} {hi} {t_deint} {hi} {t_deint+1n} 0)
vped_b_src ped_b_s 0 pwl(0 {hi} {t_int} {hi} {t_int+1n} 0 {t_deint} 0 {t_deint+1n} {hi})
vpark_src park_s 0 pwl(0 {hi} {t_int} {hi} {t_int+1n} 0 {t_deint} 0 {t_deint+1n} {hi})
vpark_b_src park_b_s 0 pwl(0 0 {t_int} 0 {t_int+1n} {hi} {t_deint} {hi} {t_deint+1n} 0)
vdeint_src deint_s 0 pwl(0 0 {t_deint} 0 {t_deint+1n} {hi} {t_end} {hi} {t_end+1n} 0)
vdeint_b_src deint_b_s 0 pwl(0 {hi} {t_deint} {hi} {t_deint+1n} 0 {t_end} 0 {t_end+1n} {hi})
xd_rst rst rst_s vddd drive
xd_rst_b rst_b rst_b_s vddd drive
xd_az az az_s vddd drive
xd_az_b az_b az_b_s vddd drive
xd_ped ped ped_s vddd drive
xd_ped_b ped_b ped_b_s vddd drive
xd_int int_gm ped_s vddd drive
xd_int_b int_gm_b ped_b_s vddd drive
xd_park park park_s vddd drive
xd_park_b park_b park_b_s vddd drive
xd_deint deint deint_s vddd drive
xd_deint_b deint_b deint_b_s vddd drive

* WLR STAND-IN
* 0.97 I_P at 2 uA, copied from the integrator's own slope bias (I_P is half
* of it), with the cascoded WLR's output resistance, steered by the real switches.
fwlr gm_out 0 vmeter_slope 0.485
rwlr gm_out 0 5g
vlevel level 0 {vdd - 0.3}
rlevel level vref 100k
xswitches vdda 0 vref vref inp inn gm_out naz vsum vdump
+ 0 vddd vddd 0 0 vddd int_gm int_gm_b park park_b switches
cnaz naz 0 1p

* DEVICE AND NEIGHBOURS
* The integrator's own vdump port goes through an ammeter: I_D leaves it during
* integration and I_P enters it during de-integration.
vmeter_dump vdump vdump_int 0
xint vdda 0 vsum vout vrst vdump_int rst rst_b ped ped_b deint deint_b ibias_amp load_slope integrator
xcmp vdda 0 vout vsum az az_b cmp ibias_cmp comparator
xload cmp_buf cmp vddd 0 sg13g2_buf_1
cwire_cmp cmp 0 10f
cwire_vout vout 0 40f
cwire_vsum vsum 0 30f
cwire_vrst vrst 0 60f
cwire_vdump vdump 0 60f

.control
set num_threads=1
save vdda vout vsum cmp i(vmeter_dump)
* A step of at most 10 ns: one mismatch sample at tt stopped at 20 ns with a time step too
* small on the bias cell's nb node (integrator bench stall note).
tran 2n 84u 0 10n
meas tran vsupply find v(vdda) at=1u
let half = vsupply / 2
meas tran vstart find v(vout) at=3.55u
meas tran vpeak max v(vout) from=3.6u to=40u
meas tran idump_int avg i(vmeter_dump) from=10u to=28u
meas tran idump_deint avg i(vmeter_dump) from=35u to=70u
meas tran vsum_start find v(vsum) at=6u
meas tran vout_early find v(vout) at=6u
meas tran vsum_end find v(vsum) at=29.1u
meas tran vout_end find v(vout) at=29.1u
meas tran tcross when v(vout)=vstart fall=1 td=29.3u
meas tran ttrip when v(cmp)=$&half rise=1 td=29.3u

* FIGURES
let swing_mv = 1000 * (vpeak - vstart)
let headroom_mv = 1000 * (vsupply - vpeak)
let id_na = -1e9 * idump_int
let ip_na = 1e9 * idump_deint
let ratio_err_pct = 100 * (id_na - ip_na) / ip_na
let amp_gain_db = 20 * log10(abs((vout_end - vout_early) / (vsum_end - vsum_start)))
let deint_us = 1e6 * (tcross - 29.2u)
let trip_us = 1e6 * (ttrip - 29.2u)
echo "swing_mv = $&swing_mv"
echo "headroom_mv = $&headroom_mv"
echo "ip_na = $&ip_na"
echo "id_na = $&id_na"
echo "ratio_err_pct = $&ratio_err_pct"
echo "deint_us = $&deint_us"
echo "trip_us = $&trip_us"
echo "amp_gain_db = $&amp_gain_db"
.endc
.end
