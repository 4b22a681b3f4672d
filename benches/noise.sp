Corlex input-referred noise of one conversion, phase by phase
* SUPPLIES AND BIAS
.include $ROOT/spice/core.spice
vsupply vdda 0 {vdd}
xbias vdda 0 ibias_wlr ibias_amp ibias_slope ibias_cmp ibias_pre vrst vdump bias

* INPUT SOURCES
vcalibrate vcal 0 {vdd - 0.4}
iin vin 0 63n
rin vin vcal 1g
cin vin 0 0.5p
iref vref 0 63n
rref vref vcal 1g
cref vref 0 0.5p

* CORE, SWITCHES AND SLOPE SOURCES
* In the integrate runs the summing node is held through an ammeter at the quiet level that vrst
* takes in the first operating point; it stands for the integrator's virtual ground. hmeter turns
* the current into volts, 1 V per nA. The integrator's reset is open and vout is held, so C_INT
* passes no current and only the WLR, I_P and I_D reach the ammeter. The amplifier and the
* comparator get runs of their own in the hold state at the end.
xcore vdda 0 vin vref inp inn gm_out naz vrst ibias_wlr core
xswitches vdda 0 vin vref inp inn gm_out naz vsum vdump
+ sel_in sel_in_b sel_ref sel_ref_b az_gm az_gm_b int_gm int_gm_b park park_b switches
xintegrator vdda 0 vsum vout vrst vdump rst rst_b ped ped_b deint deint_b
+ ibias_amp ibias_slope integrator
xcomparator vdda 0 compare_p compare_n caz caz_b cmp ibias_cmp comparator
cload cmp 0 5f
vground ground_level 0 0.5
vmeter ground_level sum_link 0
rlink_sum sum_link vsum 1m noisy=0
vhold_out out_level 0 0.8
rlink_out out_level vout 1m noisy=0
hmeter current_volts 0 vmeter 1e9

* HOLD STATE LINKS
* The hold runs open both links above and close C_INT with a noiseless 1 GOhm, which sets the DC
* level and leaves the integrator free above 13 Hz. The comparator's inputs reach vout and vsum
* through links that its own runs open, so that it then sees quiet levels equal to theirs.
rfeedback vout vsum 1e15 noisy=0
rlink_p vout compare_p 1m noisy=0
rlink_n vsum compare_n 1m noisy=0
rquiet_p compare_p quiet_p 1e15 noisy=0
rquiet_n compare_n quiet_n 1e15 noisy=0
vquiet_p quiet_p 0 dc 0.5 ac 1
vquiet_n quiet_n 0 0.5
iprobe_sum 0 vsum dc 0 ac 0

* The comparator's stored nodes get a DC path through noiseless 100 GOhm, so that it can sit out of
* its auto-zero at its own trip point. The paths shift g2 and g3 by a few mV of leakage and are
* shorted by the az switches in every other run.
rpath_g2 xcomparator.g2 xcomparator.s2 1e11 noisy=0
rpath_g3 xcomparator.g3 xcomparator.s3 1e11 noisy=0

* HELD NAZ LEVEL
* In the integrate state naz floats on C_AZ at the level that auto-zero left. A noiseless 1 GOhm
* from a source set to that level stands in for the hold, so the operating point is the real one.
vhold hold_level 0 0.5
rhold naz hold_level 1g noisy=0

* CONTROLS
* Static levels for the small-signal runs, starting in the auto-zero state.
vsel_in sel_in 0 0
vsel_in_b sel_in_b 0 {vddd}
vsel_ref sel_ref 0 {vddd}
vsel_ref_b sel_ref_b 0 0
vint_gm int_gm 0 0
vint_gm_b int_gm_b 0 {vddd}
vpark park 0 0
vpark_b park_b 0 {vddd}
vaz_gm az_gm 0 {vddd}
vaz_gm_b az_gm_b 0 0
vped ped 0 0
vped_b ped_b 0 {vddd}
vdeint deint 0 0
vdeint_b deint_b 0 {vddd}
vrst_ctl rst 0 0
vrst_ctl_b rst_b 0 {vddd}
* The comparator sits in its own auto-zero, so that its stored nodes have a DC path.
vcaz caz 0 {vddd}
vcaz_b caz_b 0 0

* Probe for the null-loop conductance, zero in every other run, and the nominal input of the
* noise runs, which only their output spectra use.
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
iprobe 0 naz dc 0 ac 0

.control
set num_threads=1

* AUTO-ZERO STATE: HELD NULL-LOOP NOISE AND CONDUCTANCE
op
let high_level = v(sel_ref)
set high = $&high_level
let naz_level = v(naz)
set naz_value = $&naz_level
alter vhold dc = $naz_value
let vrst_level = v(vrst)
set vrst_value = $&vrst_level
alter vground dc = $vrst_value
op
noise v(naz) vnoise_input dec 20 1 100meg
setplot previous
wrdata noise_held onoise_spectrum
setplot const
alter iprobe ac = 1
ac dec 10 1 10
let g_null = 1 / abs(v(naz)[0])
set g_null_value = $&g_null
alter iprobe ac = 0

* DE-INTEGRATION CURRENT
* I_D alone on the summing node, the WLR parked on vdump and naz holding.
alter vaz_gm dc = 0
alter vaz_gm_b dc = $high
alter vpark dc = $high
alter vpark_b dc = 0
alter vdeint dc = $high
alter vdeint_b dc = 0
op
let i_d = -i(vmeter)
set i_d_value = $&i_d
echo "i_d = $i_d_value" > noise_facts.txt
echo "g_null = $g_null_value" >> noise_facts.txt
noise v(current_volts) vnoise_input dec 20 1 100meg
setplot previous
wrdata noise_deintegrate onoise_spectrum
setplot const

* INTEGRATE STATE AT THREE INPUTS
* Each input also runs with I_D on the summing node beside the integrate-state currents. The two
* share the bias cell, and the noise of their sum gives the part that the integration and the
* de-integration have in common. The DC current sets the length of the de-integration.
alter vdeint dc = 0
alter vdeint_b dc = $high
alter vpark dc = 0
alter vpark_b dc = $high
alter vint_gm dc = $high
alter vint_gm_b dc = 0
alter vped dc = $high
alter vped_b dc = 0
alter vsel_ref dc = 0
alter vsel_ref_b dc = $high
alter vsel_in dc = $high
alter vsel_in_b dc = 0
foreach current 2n 63n 2u
  alter iin dc = $current
  noise v(current_volts) vnoise_input dec 20 1 100meg
  setplot previous
  wrdata noise_integrate_$current onoise_spectrum
  setplot const

  op
  let i_integrate = i(vmeter)
  set i_integrate_value = $&i_integrate
  echo "i_integrate_$current = $i_integrate_value" >> noise_facts.txt
  alter vdeint dc = $high
  alter vdeint_b dc = 0
  noise v(current_volts) vnoise_input dec 20 1 100meg
  setplot previous
  wrdata noise_conversion_$current onoise_spectrum
  setplot const
  alter vdeint dc = 0
  alter vdeint_b dc = $high
end

* HOLD STATE: INTEGRATING AMPLIFIER
* Reset open, every current parked on vdump and inp on vref, as from the opening of the
* comparator's auto-zero to its trip. The amplifier's noise moves vsum, and the charge that the
* summing node's capacitance takes with it shows across C_INT.
alter vint_gm dc = 0
alter vint_gm_b dc = $high
alter vpark dc = $high
alter vpark_b dc = 0
alter vped dc = 0
alter vped_b dc = $high
alter vsel_in dc = 0
alter vsel_in_b dc = $high
alter vsel_ref dc = $high
alter vsel_ref_b dc = 0
alter rlink_sum = 1e15
alter rlink_out = 1e15
alter rfeedback = 1e9
op
let vout_level = v(vout)
set vout_value = $&vout_level
let vsum_level = v(vsum)
set vsum_value = $&vsum_level
noise v(vout, vsum) vnoise_input dec 20 1 100meg
setplot previous
wrdata noise_amplifier onoise_spectrum
setplot const

* C_INT from the current that a probe on vsum drives through it
alter iprobe_sum ac = 1
ac lin 1 10k 10k
let c_int_volts = v(vout) - v(vsum)
let c_int = 1 / (2 * pi * 1e4 * mag(c_int_volts))
set c_int_value = $&c_int
alter iprobe_sum ac = 0
echo "c_int = $c_int_value" >> noise_facts.txt

* HOLD STATE: COMPARATOR
* Its inputs move to quiet sources at the levels of vout and vsum. The level stored when its
* auto-zero opens is the voltage across the 0.3 pF storage capacitor, p1 less g2.
alter vquiet_p dc = $vout_value
alter vquiet_n dc = $vsum_value
alter rlink_p = 1e15
alter rlink_n = 1e15
alter rquiet_p = 1m
alter rquiet_n = 1m
op
noise v(xcomparator.p1, xcomparator.g2) vquiet_p dec 20 1 100meg
setplot previous
wrdata noise_comparator_stored_output onoise_spectrum
wrdata noise_comparator_stored_input inoise_spectrum
setplot const

* At the trip the comparator is out of auto-zero and its third stage output decides.
alter vcaz dc = 0
alter vcaz_b dc = $high
op
noise v(xcomparator.s3) vquiet_p dec 20 1 100meg
setplot previous
wrdata noise_comparator_trip_output onoise_spectrum
wrdata noise_comparator_trip_input inoise_spectrum
setplot const
.endc
.end
