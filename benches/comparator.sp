Corlex comparator, stored level held through the real excursion

* KLU: with the default sparse solver, mismatch sample 7 at slow_hot stopped with a time step
* too small on the bias cell's nb, 0.2 us after the long conversion's trip (bench solver note).
.option method=gear reltol=1e-4 klu

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vmeter_cmp vdda vdda_cmp 0

* BIAS AND ITS LOADS
* The WLR and precharge bias lines end in NMOS diodes of their own cells' size.
xbias vdda 0 ibias_wlr ibias_amp ibias_slope ibias_cmp ibias_pre vrst vdump bias
vmeter_slope ibias_slope load_slope 0
xwlr_load ibias_wlr ibias_wlr 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
xpre_load ibias_pre ibias_pre 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* CONTROLS
* Each control comes from its own kit buffer, driven through 2 kOhm. Two
* conversions: a short one (two clocks of integration) as the reference and a
* full one (128 clocks), each with rst opening one clock before az.
.subckt drive out in vddd
rin in a 2k
xbuf out a vddd 0 sg13g2_buf_1
.ends
.param t_rst_a = 3.0u t_az_a = 3.2u t_close_a = 6u t_int_a = 3.6u t_deint_a = 4.0u t_end_a = 5.6u
.param t_rst_b = 14.0u t_az_b = 14.2u t_int_b = 14.6u t_deint_b = 40.2u t_end_b = 96u
.param hi = {vddd}
vrst_src rst_s 0 pwl(0 {hi} {t_rst_a} {hi} {t_rst_a+1n} 0 {t_close_a} 0 {t_close_a+1n} {hi} {t_rst_b} {hi} {t_rst_b+1n} 0)
vrst_b_src rst_b_s 0 pwl(0 0 {t_rst_a} 0 {t_rst_a+1n} {hi} {t_close_a} {hi} {t_close_a+1n} 0 {t_rst_b} 0 {t_rst_b+1n} {hi})
vaz_src az_s 0 pwl(0 {hi} {t_az_a} {hi} {t_az_a+1n} 0 {t_close_a} 0 {t_close_a+1n} {hi} {t_az_b} {hi} {t_az_b+1n} 0)
vaz_b_src az_b_s 0 pwl(0 0 {t_az_a} 0 {t_az_a+1n} {hi} {t_close_a} {hi} {t_close_a+1n} 0 {t_az_b} 0 {t_az_b+1n} {hi})
vped_src ped_s 0 pwl(0 0 {t_int_a} 0 {t_int_a+1n} {hi} {t_deint_a} {hi} {t_deint_a+1n} 0 {t_int_b} 0 {t_int_b+1n} {hi} {t_deint_b} {hi} {t_deint_b+1n} 0)
vped_b_src ped_b_s 0 pwl(0 {hi} {t_int_a} {hi} {t_int_a+1n} 0 {t_deint_a} 0 {t_deint_a+1n} {hi} {t_int_b} {hi} {t_int_b+1n} 0 {t_deint_b} 0 {t_deint_b+1n} {hi})
vpark_src park_s 0 pwl(0 {hi} {t_int_a} {hi} {t_int_a+1n} 0 {t_deint_a} 0 {t_deint_a+1n} {hi} {t_int_b} {hi} {t_int_b+1n} 0 {t_deint_b} 0 {t_deint_b+1n} {hi})
vpark_b_src park_b_s 0 pwl(0 0 {t_int_a} 0 {t_int_a+1n} {hi} {t_deint_a} {hi} {t_deint_a+1n} 0 {t_int_b} 0 {t_int_b+1n} {hi} {t_deint_b} {hi} {t_deint_b+1n} 0)
vdeint_src deint_s 0 pwl(0 0 {t_deint_a} 0 {t_deint_a+1n} {hi} {t_end_a} {hi} {t_end_a+1n} 0 {t_deint_b} 0 {t_deint_b+1n} {hi} {t_end_b} {hi} {t_end_b+1n} 0)
vdeint_b_src deint_b_s 0 pwl(0 {hi} {t_deint_a} {hi} {t_deint_a+1n} 0 {t_end_a} 0 {t_end_a+1n} {hi} {t_deint_b} {hi} {t_deint_b+1n} 0 {t_end_b} 0 {t_end_b+1n} {hi})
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
* 0.97 I_P, copied from the integrator's own slope bias (I_P is half of it),
* with the cascoded WLR's output resistance, steered by the real switches.
fwlr gm_out 0 vmeter_slope 0.485
rwlr gm_out 0 5g
vlevel level 0 {vdd - 0.3}
rlevel level vref 100k
xswitches vdda 0 vref vref inp inn gm_out naz vsum vdump
+ 0 vddd vddd 0 0 vddd int_gm int_gm_b park park_b switches
cnaz naz 0 1p

* DEVICE AND NEIGHBOURS
xint vdda 0 vsum vout vrst vdump rst rst_b ped ped_b deint deint_b ibias_amp load_slope integrator
xcmp vdda_cmp 0 vout vsum az az_b out ibias_cmp comparator
xload out_buf out vddd 0 sg13g2_buf_1
cwire_out out 0 10f
cwire_vout vout 0 40f
cwire_vsum vsum 0 30f
cwire_vrst vrst 0 60f
cwire_vdump vdump 0 60f

.control
set num_threads=1
save vdda vout vsum out i(vmeter_cmp)
* A 10 ns largest step: with 20 ns the solver stalled in the integrator's I_P mirror at tt.
tran 2n 96u 0 10n
let vd = v(vout) - v(vsum)
meas tran vsupply find v(vdda) at=1u
let half = vsupply / 2

* REFERENCE CONVERSION
meas tran stored_a find vd at=3.195u
meas tran tin_a when vd=stored_a fall=1 td=4.0u
meas tran tout_a when v(out)=$&half rise=1 td=4.0u
meas tran vtrip_a find vd when v(out)=$&half rise=1 td=4.0u

* FULL CONVERSION
meas tran stored_b find vd at=14.195u
meas tran peak_b max vd from=14.2u to=40.2u
meas tran tin_b when vd=stored_b fall=1 td=40.3u
meas tran tout_b when v(out)=$&half rise=1 td=40.3u
meas tran vtrip_b find vd when v(out)=$&half rise=1 td=40.3u
meas tran slope_early find vd at=45u
meas tran slope_late find vd at=85u
meas tran icmp_az avg i(vmeter_cmp) from=10u to=13.9u
meas tran icmp_hold avg i(vmeter_cmp) from=20u to=40u

* FIGURES
* One LSB at the comparator input is the de-integration ramp over one clock.
let lsb_mv = 1000 * (slope_early - slope_late) / 40u * 200n
let delay_ns = 1e9 * (tout_b - tin_b)
let delay_ref_ns = 1e9 * (tout_a - tin_a)
let trip_error_mv = 1000 * (vtrip_b - stored_b)
let trip_error_ref_mv = 1000 * (vtrip_a - stored_a)
let offset_lsb = trip_error_mv / lsb_mv
let hold_move_lsb = (trip_error_mv - trip_error_ref_mv) / lsb_mv
let excursion_mv = 1000 * (peak_b - stored_b)
let hold_us = 1e6 * (tout_b - 14.2u)
let hold_ref_us = 1e6 * (tout_a - 3.2u)
let supply_na = 1e9 * icmp_hold
let supply_az_na = 1e9 * icmp_az
echo "delay_ns = $&delay_ns"
echo "delay_ref_ns = $&delay_ref_ns"
echo "trip_error_mv = $&trip_error_mv"
echo "trip_error_ref_mv = $&trip_error_ref_mv"
echo "lsb_mv = $&lsb_mv"
echo "offset_lsb = $&offset_lsb"
echo "hold_move_lsb = $&hold_move_lsb"
echo "excursion_mv = $&excursion_mv"
echo "hold_us = $&hold_us"
echo "hold_ref_us = $&hold_ref_us"
echo "supply_na = $&supply_na"
echo "supply_az_na = $&supply_az_na"
.endc
.end
