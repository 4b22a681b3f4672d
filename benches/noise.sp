Corlex input-referred noise: integrate state and the held null-loop term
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
* The summing node is held through an ammeter at the quiet level that vrst takes in the first
* operating point; it stands for the integrator's virtual ground, whose own noise the comparator
* sees on both inputs. hmeter turns the current into volts, 1 V per nA. The integrator's reset is
* open and vout is held, so C_INT passes no current and only I_P and I_D reach the ammeter. The
* amplifier's and the comparator's own noise act at the comparator input and are not in this figure.
xcore vdda 0 vin vref inp inn gm_out naz vrst ibias_wlr core
xswitches vdda 0 vin vref inp inn gm_out naz vsum vdump
+ sel_in sel_in_b sel_ref sel_ref_b az_gm az_gm_b int_gm int_gm_b park park_b switches
xintegrator vdda 0 vsum vout vrst vdump rst rst_b ped ped_b deint deint_b
+ ibias_amp ibias_slope integrator
xcomparator vdda 0 vout vrst caz caz_b cmp ibias_cmp comparator
cload cmp 0 5f
vground ground_level 0 0.5
vmeter ground_level vsum 0
vhold_out vout 0 0.8
hmeter current_volts 0 vmeter 1e9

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

* INTEGRATE STATE AT THREE INPUTS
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
end
.endc
.end
