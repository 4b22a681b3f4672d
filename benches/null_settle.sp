WLR stored offset over twelve conversions from reset, C_AZ empty
.option method=gear reltol=1e-4

* SUPPLIES
* 5 Ohm of supply wiring on each rail, as in the converter.
vsupply_a vdda_src 0 {vdd}
rsupply_a vdda_src vdda 5
vsupply_d vddd_src 0 {vddd}
rsupply_d vddd_src vddd 5

* BIAS CELL
* The WLR bias passes an ammeter. The other outputs feed diodes of their consumers' size.
xbias vdda 0 ibias_wlr ibias_amp ibias_slope ibias_cmp ibias_pre vrst vdump bias
vmeter_ib ibias_wlr ibias_core 0
xload_cmp ibias_cmp ibias_cmp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_amp ibias_amp ibias_amp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xload_slope slope_mid ibias_slope 0 0 sg13_lv_nmos w=6u l=400u ng=2 m=1
xload_slope_cas ibias_slope ibias_slope slope_mid 0 sg13_lv_nmos w=8u l=4u ng=2 m=1

* BENCH SOURCES, 63 NA EACH
* 1 GOhm and 0.5 pF across each source, returned to vdda - 0.4 V.
vcalibrate vcal 0 {vdd - 0.4}
iin vin 0 63n
rin vin vcal 1g
cin vin 0 0.5p
iref vref 0 63n
rref vref vcal 1g
cref vref 0 0.5p

* LOG PAIR, WLR, SWITCHES AND PRECHARGE
* The summing-node throw of the switches lands on vdump, the bias cell's buffer at the vrst level,
* which holds gm_out where the integrating amplifier would. The integrator is left out.
xlogpair vdda vin vref logpair
xwlr vdda 0 inp inn gm_out naz vrst ibias_core wlr
xswitches vdda 0 vin vref inp inn gm_out naz vdump vdump
+ sel_in sel_in_b sel_ref sel_ref_b az_gm az_gm_b int_gm int_gm_b park park_b switches
xprecharge vdda 0 vin inp pre pre_b ibias_pre precharge

* ESTIMATED WIRE LOADS
cw_vin vin 0 30f
cw_vref vref 0 30f
cw_inp inp 0 15f
cw_inn inn 0 15f
cw_gm_out gm_out 0 20f
cw_naz naz 0 10f
cw_vrst vrst 0 60f
cw_vdump vdump 0 60f
cw_ibias_pre ibias_pre 0 30f

* SEQUENCER TIMING
* Time zero is the start of clock 384 as reset is released, so every conversion opens with its
* auto-zero, and each waveform repeats every 500 clocks (100 us). Rising-edge controls change at
* whole clocks, sel_ref, park and pre at half clocks. Each control reaches the switches through a
* kit cell on VDDD.
vaz az_src 0 pwl(0 {vddd} 21.2u {vddd} 21.201u 0 99.999u 0 100u {vddd}) r=0
vint int_src 0 pwl(0 0 23.2u 0 23.201u {vddd} 48.8u {vddd} 48.801u 0 100u 0) r=0
vref_ctl ref_src 0 pwl(0 {vddd} 21.3u {vddd} 21.301u 0 48.9u 0 48.901u {vddd} 100u {vddd}) r=0
vpre pre_src 0 pwl(0 0 21.5u 0 21.501u {vddd} 23.1u {vddd} 23.101u 0 100u 0) r=0
vpark park_src 0 pwl(0 0 21.3u 0 21.301u {vddd} 23.1u {vddd} 23.101u 0 48.9u 0 48.901u {vddd}
+ 99.9u {vddd} 99.901u 0 100u 0) r=0

xbuf_az az_gm az_src vddd 0 sg13g2_buf_1
xinv_az az_gm_b az_src vddd 0 sg13g2_inv_1
xbuf_sel_in sel_in int_src vddd 0 sg13g2_buf_1
xinv_sel_in sel_in_b int_src vddd 0 sg13g2_inv_1
xbuf_int int_gm int_src vddd 0 sg13g2_buf_1
xinv_int int_gm_b int_src vddd 0 sg13g2_inv_1
xbuf_ref sel_ref ref_src vddd 0 sg13g2_buf_1
xinv_ref sel_ref_b ref_src vddd 0 sg13g2_inv_1
xbuf_park park park_src vddd 0 sg13g2_buf_1
xinv_park park_b park_src vddd 0 sg13g2_inv_1
xbuf_pre pre pre_src vddd 0 sg13g2_buf_1
xinv_pre pre_b pre_src vddd 0 sg13g2_inv_1

* C_AZ starts empty, as after power-up.
.ic v(naz)=0

* Probe for the null-loop conductance in the first operating point only.
iprobe 0 naz dc 0 ac 0

.control
set num_threads=1
save v(naz) i(vmeter_ib)

* NULL CONDUCTANCE AND TAIL IN AUTO-ZERO
op
let value = i(vmeter_ib)
set ib = $&value
alter iprobe ac = 1
ac dec 10 1 10
let value = 1/abs(v(naz)[0])
set gnull = $&value
alter iprobe ac = 0

* TWELVE CONVERSIONS
* A run that stops early leaves its later measures unset, and then no figure is printed.
tran 20n 1200u 0 100n
let stored = vector(12)
let complete = 1
let index = 0
while index < 12
  let at = 21.29u + index*100u
  let level = -1
  meas tran level find v(naz) at = $&at
  if level < 0
    let complete = 0
  end
  let stored[index] = level
  let index = index + 1
end

* STORED OFFSET REFERRED TO THE INPUT
* A volt on naz moves the integrated current by g_null, and one LSB is alpha I_B / 128 of it,
* with alpha the slope ratio I_D / I_B that the bias cell sets.
let alpha = 0.53
let lsb_per_volt = 128*$gnull/(alpha*$ib)
let error = (stored - stored[11])*lsb_per_volt
let offset_4th_lsb = abs(error[3])
let last_step_lsb = abs(stored[11] - stored[10])*lsb_per_volt
let needed = 12
let index = 11
while index >= 0
  if abs(error[index]) > 0.1
    break
  end
  let needed = index + 1
  let index = index - 1
end
let gnull_us = $gnull*1e6
let ib_na = $ib*1e9
let naz_final_mv = stored[11]*1e3
let index = 0
while index < 12
  let number = index + 1
  let level_mv = stored[index]*1e3
  let error_lsb = error[index]
  echo "auto-zero $&number: naz $&level_mv mV, $&error_lsb LSB from the last"
  let index = index + 1
end
if complete
  echo "gnull_us = $&gnull_us"
  echo "ib_na = $&ib_na"
  echo "naz_final_mv = $&naz_final_mv"
  echo "last_step_lsb = $&last_step_lsb"
  echo "conversions_needed = $&needed"
  echo "offset_4th_lsb = $&offset_4th_lsb"
end
.endc

.end
