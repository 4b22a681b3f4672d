vdump follower of the bias cell, Middlebrook double injection at the MP10 gate, real neighbours
.option method=gear reltol=1e-4

* PHASE
* Integration puts I_D into vdump, de-integration takes I_P out of it with the WLR parked there,
* and auto-zero returns both slope currents to it. Each shifts the follower's pair differently,
* so all three are run, at Iin = Iref.
.param phase = 0
.param input_na = 63
.include $ROOT/benches/include/held_phase.spice

* CONVERTER CELLS
* As in the analog top, with the bias cell's copy cut open between vdump and the MP10 gate.
xlogpair vdda vin vref logpair
xwlr vdda 0 inp inn gm_out naz vrst ibias_wlr wlr
xswitches vdda 0 vin vref inp inn gm_out naz vsum vdump
+ sel_in sel_in_b sel_ref sel_ref_b az_gm az_gm_b int_gm int_gm_b park park_b switches
xintegrator vdda 0 vsum vout vrst vdump rst rst_b ped ped_b deint deint_b
+ ibias_amp ibias_slope integrator
xprecharge vdda 0 vin inp pre pre_b ibias_pre precharge
xcomparator vdda 0 vout vsum caz caz_b cmp ibias_cmp comparator
xbias vdda 0 ibias_wlr ibias_amp ibias_slope ibias_cmp ibias_pre vrst vdump vdump_gate bias_open
xcmp_load cmp_load cmp vddd 0 sg13g2_buf_1

* LOOP BREAK
* vdump is the follower's output, driven by the MN5 and MP10 drains and loaded by C2, the wire and
* every steered source. The MP10 gate is its only gate load, so cutting there leaves the loop
* single, and the output keeps all of its load.
vinj vdump_gate vdump dc 0 ac 1
iinj 0 vdump_gate dc 0 ac 0

.control
set num_threads=1
save v(vdump) v(vdump_gate) i(vinj)

set phases = ( 0 1 2 )
set names = ( integrate deintegrate autozero )
foreach case 1 2 3
  alterparam phase = $phases[$case]
  reset

  * voltage injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10m 1g
  let tv = -v(vdump)/v(vdump_gate)
  set voltage_plot = $curplot

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10m 1g
  let iy = -i(vinj)
  let ti = -iy/(iy + 1)

  let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let tmag = abs(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tmag=1 fall=1
  meas ac ph_ugf find tph when tmag=1 fall=1
  meas ac dc_gain find tmag at=10m
  meas ac dc_phase find tph at=10m
  let value = 180 + ph_ugf
  echo "phase_margin_$names[$case]_deg = $&value"
  let ugf_case = ugf/1e3
  echo "ugf_$names[$case]_khz = $&ugf_case"
  let gain_case = 20*log10(dc_gain)
  echo "loop_gain_$names[$case]_db = $&gain_case"
  echo "loop_phase_low_$names[$case]_deg = $&dc_phase"
  if $case = 1
    set worst = 1000
  end
  if value < $worst
    set worst = $&value
    set worst_ugf = $&ugf_case
    set worst_gain = $&gain_case
  end
end

* FIGURES
* The row takes the worst phase. A loop phase near 0 at 10 mHz shows that the feedback is negative.
echo "phase_margin_deg = $worst"
echo "ugf_khz = $worst_ugf"
echo "loop_gain_db = $worst_gain"
.endc

.end
