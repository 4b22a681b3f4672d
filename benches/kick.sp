Corlex input kick: precharge of inp and the closing of sel_in
* rshunt keeps every mismatch sample running. Without it a fast_hot sample stopped at the end of the
* az_gm edge with a NaN in the Newton solution. It draws at most 0.13 pA from a node, under 0.01 %
* of the 2 nA diode current. KLU: at slow, hot transistors with 1.32 V the default sparse solver
* gave a kick of -0.044 or 0.074 LSB with abstol 1 pA or 0.01 pA, and KLU 0.048 LSB with either
* (bench solver note).
.option method=gear reltol=1e-4 rshunt=1e13 klu

* SUPPLIES
vsupply_a vdda_src 0 {vdd}
rsupply_a vdda_src vdda 5
vsupply_d vddd 0 {vddd}

* INPUT LEVEL
* 2 nA for the kick row. The model bench reruns the deck at other levels through this line.
.param input_na = 2
vtarget target 0 {input_na}
.include $ROOT/benches/include/sources.spice

* LSB SCALE
* One LSB is the log pair's 2 nA to 2 uA difference over the 200-code span.
vscale scale_supply 0 {vdd}
xscale scale_supply scale_2n scale_2u logpair
iscale_2n scale_2n 0 2n
iscale_2u scale_2u 0 2u

* IP BLOCKS AROUND INP
* The summing node is held by the bias cell's vdump buffer, as the parked output is.
xlog vdda vin vref logpair
vmeter_pre vin vin_pre 0
xpre vdda 0 vin_pre inp pre pre_b ibias_pre precharge
xswitches vdda 0 vin vref inp inn gm_out naz vdump vdump
+ sel_in sel_in_b sel_ref sel_ref_b az_gm az_gm_b int_gm int_gm_b park park_b switches
xwlr vdda 0 inp inn gm_out naz vrst ibias_wlr wlr
xbias vdda 0 ibias_wlr ibias_amp ibias_slope ibias_cmp ibias_pre vrst vdump bias
xamp_load ibias_amp ibias_amp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xcmp_load ibias_cmp ibias_cmp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
* the integrator takes ibias_slope into MS0 (1/67 um), whose cascode leaves its gate level as a diode's
xslope_load ibias_slope ibias_slope 0 0 sg13_lv_nmos w=1u l=67u ng=1 m=1
cw_vin vin 0 30f
cw_inp inp 0 15f
cw_inn inn 0 15f

* CONTROLS
* Time 1 us is clock 484. az_gm opens at clock 490, park and sel_ref move half a clock later,
* pre closes in the middle of clock 491 and opens in the middle of clock 499, and sel_in
* closes at clock 0 (4.2 us) for the 128-clock window.
.subckt drive out in vddd
rin in a 2k
xbuf out a vddd 0 sg13g2_buf_2
.ends
.param t_az = 2.2u t_ref = 2.3u t_pre = 2.5u t_pre_end = 4.1u t_win = 4.2u t_win_end = 29.8u
vaz az_s 0 pwl(0 {vddd} {t_az} {vddd} {t_az + 1n} 0)
vref_sel ref_s 0 pwl(0 {vddd} {t_ref} {vddd} {t_ref + 1n} 0)
vpark park_s 0 pwl(0 0 {t_ref} 0 {t_ref + 1n} {vddd} {t_pre_end} {vddd} {t_pre_end + 1n} 0)
vpre pre_s 0 pwl(0 0 {t_pre} 0 {t_pre + 1n} {vddd} {t_pre_end} {vddd} {t_pre_end + 1n} 0)
vsel sel_s 0 pwl(0 0 {t_win} 0 {t_win + 1n} {vddd} {t_win_end} {vddd} {t_win_end + 1n} 0)
vaz_b az_bs 0 pwl(0 0 {t_az} 0 {t_az + 1n} {vddd})
vref_b ref_bs 0 pwl(0 0 {t_ref} 0 {t_ref + 1n} {vddd})
vpark_b park_bs 0 pwl(0 {vddd} {t_ref} {vddd} {t_ref + 1n} 0 {t_pre_end} 0 {t_pre_end + 1n} {vddd})
vpre_b pre_bs 0 pwl(0 {vddd} {t_pre} {vddd} {t_pre + 1n} 0 {t_pre_end} 0 {t_pre_end + 1n} {vddd})
vsel_b sel_bs 0 pwl(0 {vddd} {t_win} {vddd} {t_win + 1n} 0 {t_win_end} 0 {t_win_end + 1n} {vddd})
xd_az az_gm az_s vddd drive
xd_az_b az_gm_b az_bs vddd drive
xd_ref sel_ref ref_s vddd drive
xd_ref_b sel_ref_b ref_bs vddd drive
xd_park park park_s vddd drive
xd_park_b park_b park_bs vddd drive
xd_pre pre pre_s vddd drive
xd_pre_b pre_b pre_bs vddd drive
xd_in sel_in sel_s vddd drive
xd_in_b sel_in_b sel_bs vddd drive
xd_int int_gm sel_s vddd drive
xd_int_b int_gm_b sel_bs vddd drive

.control
set num_threads=1
save v(vin) v(inp) v(scale_2n) v(scale_2u) i(vmeter_pre)
tran 10n 29.8u 0 10n

meas tran settled find v(vin) at = 2.4u
meas tran window_mean avg v(vin) from = 4.2u to = 29.8u
meas tran dip min v(vin) from = 4.2u to = 29.8u
meas tran inp_end find v(inp) at = 4.09u
meas tran vin_end find v(vin) at = 4.09u
meas tran leak avg i(vmeter_pre) from = 4.2u to = 29.8u
let lsb = (v(scale_2n)[0] - v(scale_2u)[0]) / 200
let kick_lsb = (window_mean - settled) / lsb
let dip_lsb = (dip - settled) / lsb
let precharge_error_mv = 1e3 * (inp_end - vin_end)
let precharge_leak_pa = 1e12 * leak
let lsb_mv = 1e3 * lsb
echo "lsb_mv = $&lsb_mv"
echo "kick_lsb = $&kick_lsb"
echo "dip_lsb = $&dip_lsb"
echo "precharge_error_mv = $&precharge_error_mv"
echo "precharge_leak_pa = $&precharge_leak_pa"
.endc
.end
