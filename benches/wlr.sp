WLR transconductor at the log pair's levels: Gm, V_L, difference current, conductance, hold
.option method=gear reltol=1e-4

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* BIAS CELL AND THE LOADS OF ITS OTHER OUTPUTS
* Each unused output feeds a diode of its consumer's size, so the bias mirrors sit at their real Vds.
xbias vdda 0 ibias_wlr ibias_amp ibias_slope ibias_cmp ibias_pre vrst vdump bias
xload_amp ibias_amp ibias_amp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xload_cmp ibias_cmp ibias_cmp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_pre ibias_pre ibias_pre 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xload_slope slope_mid ibias_slope 0 0 sg13_lv_nmos w=6u l=400u ng=2 m=1
xload_slope_cas ibias_slope ibias_slope slope_mid 0 sg13_lv_nmos w=8u l=4u ng=2 m=1

* LOG PAIR AND BENCH SOURCES
* Each source has 1 GOhm and 0.5 pF across it, returned to vdda - 0.4 V. The control block
* sets each source so that the diode itself carries the named current, and vmeter_in checks it.
vcal vcal 0 {vdd - 0.4}
iin src_in 0 63n
rin src_in vcal 1g
cin src_in 0 0.5p
vmeter_in vin src_in 0
* The transfer curve's input: 63 nA * 10^((step - 25) / 10) while vcurve holds step, none below 0.
bcurve src_in 0 i = v(curve_step) < 0 ? 0 : 63n * pow(10, (v(curve_step) - 25) / 10)
vcurve curve_step 0 dc -1
iref vref 0 63n
rref vref vcal 1g
cref vref 0 0.5p
xlogpair vdda vin vref logpair

* DUT FOR DC
* inp sits vd below vin, inn on vref. out and naz are held by ammeters at the vrst level of the
* first operating point, as the summing node and C_AZ hold them. The tail copies the current of the
* ibias port, read by vmeter_ib, and V_L is referred to that current.
vd vin inp dc 0
vout out 0 dc 0.5 ac 0
vnaz naz 0 dc 0.5 ac 0
vmeter_ib ibias_wlr ibias 0
xdut vdda 0 inp vref out naz vrst ibias wlr

* HOLD DUT
* A second WLR and bias cell with the switches cell: both inputs on vref, out on naz until az_gm
* falls at 5 us, then parked on the bias cell's vdump.
xbias_hold vdda 0 ibias_hold hamp hslope hcmp hpre vrst_hold vdump_hold bias
xhload_amp hamp hamp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xhload_cmp hcmp hcmp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xhload_pre hpre hpre 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xhload_slope hslope_mid hslope 0 0 sg13_lv_nmos w=6u l=400u ng=2 m=1
xhload_slope_cas hslope hslope hslope_mid 0 sg13_lv_nmos w=8u l=4u ng=2 m=1
xhold vdda 0 inp_hold inn_hold out_hold naz_hold vrst_hold ibias_hold wlr
xswitches vdda 0 vref vref inp_hold inn_hold out_hold naz_hold vdump_hold vdump_hold
+ 0 vddd vddd 0 az az_b 0 vddd park park_b switches

* CONTROL EDGES THROUGH KIT CELLS
vaz_in az_in 0 pwl(0 {vddd} 5u {vddd} 5.001u 0)
vpark_in park_in 0 pwl(0 0 5.1u 0 5.101u {vddd})
xbuf_az az az_in vddd 0 sg13g2_buf_1
xinv_az az_b az_in vddd 0 sg13g2_inv_1
xbuf_park park park_in vddd 0 sg13g2_buf_1
xinv_park park_b park_in vddd 0 sg13g2_inv_1

* RUN TEMPERATURE
btk tk 0 v=temper+273.15
rtk tk 0 1meg

.control
set num_threads=1
save i(vout) i(vnaz) i(vmeter_ib) i(vmeter_in) v(vin) v(vref) v(vrst) v(vcal) v(tk) v(naz_hold)

* LEVELS FROM THE FIRST OPERATING POINT
op
let value = v(vrst)
set vr = $&value
let value = 8.617333e-5*v(tk)
set phit = $&value
let value = v(vcal)
set rcal = $&value
alter vout dc = $vr
alter vnaz dc = $vr

* REFERENCE DIODE AT 63 NA
* Two passes take the shunt's share out of each source.
let value = 63n - (v(vref) - $rcal)/1e9
set iset = $&value
alter iref dc = $iset
op
let value = 63n - (v(vref) - $rcal)/1e9
set iref_set = $&value
alter iref dc = $iref_set

* TRANSFER CURVE FOR THE MODEL
* 51 source settings, 10^0.1 apart about 63 nA, with inp on vin, as one DC sweep: each point
* starts from the one before, so the curve stays on the running state of the bias cell. A fresh
* operating point can land on its unstable low-current state, which a transient leaves within
* 30 us. Each line gives the diode's own current, vd, the output current and the tail current.
alter iin dc = 0
dc vcurve 0 50 1
let curve_i = i(vmeter_in)
let curve_vd = v(vref) - v(vin)
let curve_iout = -i(vout)
let curve_ib = i(vmeter_ib)
let k = 0
while k < 51
  let current = curve_i[k]
  let vd_level = curve_vd[k]
  let iout_level = curve_iout[k]
  let ib_level = curve_ib[k]
  echo "wlr_curve $&current $&vd_level $&iout_level $&ib_level"
  let k = k + 1
end
alter vcurve dc = -1

* ONE INPUT LEVEL AT A TIME
* Each pass sets the diode current, then reads the output current and the incremental Gm at vd = 0.
* Every measure starts from zero, so one that fails ends the run in a division by zero instead of
* keeping an earlier value.
foreach level 2n 63n 2u
  alter iin dc = $level
  op
  let value = $level - (v(vin) - $rcal)/1e9
  set iset = $&value
  alter iin dc = $iset
  op
  let value = $level - (v(vin) - $rcal)/1e9
  set iset = $&value
  alter iin dc = $iset
  op
  let value = i(vmeter_in)
  set idiode_$level = $&value
  let value = v(vref) - v(vin)
  set vd_$level = $&value
  let value = i(vmeter_ib)
  set ib_$level = $&value
  let value = -i(vout)
  set iout_$level = $&value
  dc vd -0.004 0.004 0.001
  let gm_vec = deriv(-i(vout))
  let gm_level = 0
  meas dc gm_level find gm_vec at=0
  set gm_$level = $&gm_level
end

* TRANSFER AND GM FLATNESS ABOUT VREF
alter iin dc = $iref_set
op
let value = i(vmeter_ib)
set ib = $&value
dc vd -0.3 0.3 0.002
let gm = deriv(-i(vout))
let gm0 = 0
let gm_max = 0
let gm_min = 0
meas dc gm0 find gm at=0
meas dc gm_max max gm from=-0.14 to=0.14
meas dc gm_min min gm from=-0.14 to=0.14
set gm0 = $&gm0
set gm_max = $&gm_max
set gm_min = $&gm_min

* OUTPUT AND NULL CONDUCTANCE AT THE VRST LEVEL
* Both come from the real part of the output current at 1 Hz rather than from a DC difference,
* because the output conductance is a few tens of pS, close to the solver's current tolerance.
alter @vout[acmag] = 1
ac lin 1 1 1
let value = -real(i(vout))
set gout = $&value
alter @vout[acmag] = 0
alter @vnaz[acmag] = 1
ac lin 1 1 1
let value = -real(i(vout))
set gnull = $&value

* CAPACITANCE ON NAZ
ac lin 3 900 1.1k
let cnaz_vec = -imag(i(vnaz))/(2*pi*1e3)
let cnaz = 0
meas ac cnaz find cnaz_vec at=1e3
set cnaz = $&cnaz

* HOLD AFTER AUTO-ZERO
tran 5n 31.6u
let naz_start = 0
let naz_end = 0
meas tran naz_start find v(naz_hold) at=5.5u
meas tran naz_end find v(naz_hold) at=31.5u

* FIGURES
let flat = abs($gm_max/$gm0 - 1)
if abs($gm_min/$gm0 - 1) > flat
  let flat = abs($gm_min/$gm0 - 1)
end
let ib_na = $ib*1e9
let vrst_mv = $vr*1e3
let gm_us = $gm0*1e6
let vl_mv = $ib/$gm0*1e3
let k_vl = $ib/$gm0/$phit
let gm_flat_pct = 100*flat
echo "ib_na = $&ib_na"
echo "vrst_mv = $&vrst_mv"
echo "gm_us = $&gm_us"
echo "vl_mv = $&vl_mv"
echo "k_vl = $&k_vl"
echo "gm_flat_pct = $&gm_flat_pct"
let idiode = $idiode_2n*1e9
let vd_mv = $vd_2n*1e3
let gm_level = $gm_2n*1e6
let vl_level = $ib_2n/$gm_2n*1e3
let k_level = $ib_2n/$gm_2n/$phit
let idiff = ($iout_2n - $iout_63n)*1e9
let idiff_rel = ($iout_2n - $iout_63n)/$ib_2n
echo "idiode_2n = $&idiode"
echo "vd_mv_2n = $&vd_mv"
echo "gm_us_2n = $&gm_level"
echo "vl_mv_2n = $&vl_level"
echo "k_vl_2n = $&k_level"
echo "idiff_na_2n = $&idiff"
echo "idiff_rel_2n = $&idiff_rel"
let idiode = $idiode_63n*1e9
let vd_mv = $vd_63n*1e3
let gm_level = $gm_63n*1e6
let vl_level = $ib_63n/$gm_63n*1e3
let k_level = $ib_63n/$gm_63n/$phit
let idiff = ($iout_63n - $iout_63n)*1e9
let idiff_rel = ($iout_63n - $iout_63n)/$ib_63n
echo "idiode_63n = $&idiode"
echo "vd_mv_63n = $&vd_mv"
echo "gm_us_63n = $&gm_level"
echo "vl_mv_63n = $&vl_level"
echo "k_vl_63n = $&k_level"
echo "idiff_na_63n = $&idiff"
echo "idiff_rel_63n = $&idiff_rel"
let idiode = $idiode_2u*1e9
let vd_mv = $vd_2u*1e3
let gm_level = $gm_2u*1e6
let vl_level = $ib_2u/$gm_2u*1e3
let k_level = $ib_2u/$gm_2u/$phit
let idiff = ($iout_2u - $iout_63n)*1e9
let idiff_rel = ($iout_2u - $iout_63n)/$ib_2u
echo "idiode_2u = $&idiode"
echo "vd_mv_2u = $&vd_mv"
echo "gm_us_2u = $&gm_level"
echo "vl_mv_2u = $&vl_level"
echo "k_vl_2u = $&k_level"
echo "idiff_na_2u = $&idiff"
echo "idiff_rel_2u = $&idiff_rel"
let gout_ns = $gout*1e9
let gnull_us = $gnull*1e6
let null_gain = $gnull/$gout
let tau_us = $cnaz/$gnull*1e6
let cnaz_pf = $cnaz*1e12
let hold_uv = abs(naz_end - naz_start)*1e6
let hold_pa = $cnaz*abs(naz_end - naz_start)/26e-6*1e12
echo "gout_ns = $&gout_ns"
echo "gnull_us = $&gnull_us"
echo "null_gain = $&null_gain"
echo "cnaz_pf = $&cnaz_pf"
echo "tau_us = $&tau_us"
echo "hold_uv = $&hold_uv"
echo "hold_pa = $&hold_pa"
.endc

.end
