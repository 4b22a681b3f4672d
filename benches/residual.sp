Corlex residual at Iin = Iref: auto-zero, integration and the full de-integration
.include $ROOT/benches/include/top_harness.spice

* INPUT EQUAL TO REFERENCE
* A separate source of the same value, so the log pair's own mismatch shows.
vtarget target 0 63

* RESET STATE AT THE OPERATING POINT
* Until its first clock edge the sequencer drives every control low, which leaves I_P and I_D
* unsteered and the WLR output on naz, vsum and vdump at once. From that operating point the slope
* bias and the null loop need about 100 us to recover, which the converter hides behind its settling
* conversions. Each control is therefore held at its reset level through 10 Ohm until 0.3 us, when
* the sequencer already drives the same level, so the run starts where a long reset leaves it.
.subckt reset_level node level=0
bhold 0 node i = (1 - (uramp(time - 0.3u) - uramp(time - 0.31u)) / 10n) * ({level} - v(node)) / 10
.ends reset_level
xhold_sel_in sel_in reset_level level=0
xhold_sel_in_b sel_in_b reset_level level={vddd}
xhold_sel_ref sel_ref reset_level level={vddd}
xhold_sel_ref_b sel_ref_b reset_level level=0
xhold_int_gm int_gm reset_level level=0
xhold_int_gm_b int_gm_b reset_level level={vddd}
xhold_park park reset_level level=0
xhold_park_b park_b reset_level level={vddd}
xhold_az_gm az_gm reset_level level={vddd}
xhold_az_gm_b az_gm_b reset_level level=0
xhold_ped ped reset_level level=0
xhold_ped_b ped_b reset_level level={vddd}
xhold_deint deint reset_level level=0
xhold_deint_b deint_b reset_level level={vddd}
xhold_rst rst reset_level level={vddd}
xhold_rst_b rst_b reset_level level=0
xhold_caz caz reset_level level={vddd}
xhold_caz_b caz_b reset_level level=0
xhold_pre pre reset_level level=0
xhold_pre_b pre_b reset_level level={vddd}

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vddd) v(sel_in) v(deint) v(cmp) v(xanalog.vout) v(xanalog.vsum)
tran 100n 92u
let half = vecmax(v(vddd)) / 2
let clock = 200n

* INTEGRATION WINDOW
meas tran start when v(sel_in) = $&half rise = 1
meas tran stop when v(sel_in) = $&half fall = 1

* CHARGE ON C_INT
* The comparator compares vout with vsum, so the code counts the voltage across C_INT. Its level
* is read after the comparator has stored its threshold, just before sel_in closes.
let across = v(xanalog.vout) - v(xanalog.vsum)
let before = start - 20n
meas tran level find across at = $&before

* RETURN TO THE LEVEL
* The sequencer opens deint two to three clocks after the comparator trips. The return is read on
* the straight line through the voltage across C_INT 10 and 2 clocks before that edge: the crossing
* that an ideal comparator would see, even where the real one trips early. A line from earlier in
* de-integration reads about 0.05 LSB low, because the comparator's input capacitance on vsum bends
* the ramp as its tail follows vout.
meas tran cut when v(deint) = $&half fall = 1 td = $&stop
let early = cut - 10 * clock
let late = cut - 2 * clock
meas tran across_early find across at = $&early
meas tran across_late find across at = $&late
let slope = (across_early - across_late) / 8
let back = late + clock * (across_late - level) / slope
let residual_lsb = (back - stop) / clock - 128
let lsb_mv = 1e3 * slope
meas tran peak max across from = $&start to = $&cut
let swing_mv = 1e3 * (peak - level)

* COMPARATOR AGAINST THE IDEAL CROSSING
* Negative where the comparator trips before the return.
meas tran trip when v(cmp) = $&half rise = 1 td = $&stop
let trip_lsb = (trip - back) / clock
echo "residual_lsb = $&residual_lsb"
echo "lsb_mv = $&lsb_mv"
echo "swing_mv = $&swing_mv"
echo "trip_lsb = $&trip_lsb"
.endc
.end
