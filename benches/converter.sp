Corlex converter: settling conversions, then 2 nA, 63 nA, 2 uA and 2 nA again
.include $ROOT/benches/include/top_harness.spice

* INPUT TARGET IN NA
* Conversion j integrates from about 24.7 us + (j - 1) * 100 us for 25.6 us. The sequencer holds
* valid low for the first four. Each change lands about 0.45 us after the window of conversions
* 5, 6 and 7 falls, which gives the diode 74 us before the next integration.
vtarget target 0 pwl(0 2 450.5u 2 450.6u 63 550.5u 63 550.6u 2000 650.5u 2000 650.6u 2)

* rshunt keeps the slow_hot run going through the trip of the 63 nA conversion, where it stopped
* with a time step too small. It draws at most 0.13 pA from a node, which moves the comparator's
* 74 fF storage node by at most 0.14 mV over its 77 us hold. abstol of 0.1 pA, 1/20,000 of
* the smallest input, takes slow_cold through the trip of the fourth settling conversion, where
* it stopped the same way with the default 1 pA. KLU takes slow_cold through the trip of the fifth
* conversion, at 456.2 us, where the default sparse solver stopped (bench solver note).
.option method=gear reltol=1e-4 rshunt=1e13 abstol=1e-13 klu
.control
set num_threads=1
save v(vddd) v(vdda) v(window) v(vin) v(xanalog.vout) i(vmeter_in)
+ v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 100n 815u

let half = vecmax(v(vddd)) / 2
let targets = vector(4)
let targets[0] = 2n
let targets[1] = 63n
let targets[2] = 2u
let targets[3] = 2n

* CONVERSIONS 5 TO 8
* Each code is read 90 us after its window opens, once it is registered. The input current is
* averaged over clocks 487 to 490, whole clocks so that the supply's edge currents through the
* diode's capacitance cancel, ahead of the precharge, whose start moves vin through the
* buffer's input capacitance.
let codes = vector(4)
let valids = vector(4)
let starts = vector(4)
let current_errors = vector(4)
let vin_start = vector(4)
let vin_window = vector(4)
let index = 0
foreach edge 5 6 7 8
  meas tran start when v(window) = $&half rise = $edge
  meas tran stop when v(window) = $&half fall = $edge
  let starts[index] = start
  let sample = start + 90u
  let value = 0
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(code$bit) at = $&sample
    if level gt half
      let value = value + 2^$bit
    end
  end
  meas tran flag find v(valid) at = $&sample
  let codes[index] = value
  let valids[index] = flag gt half
  let before_from = start - 2.6u
  let before_to = start - 1.8u
  meas tran diode_current avg i(vmeter_in) from = $&before_from to = $&before_to
  let current_errors[index] = 100 * (diode_current / targets[index] - 1)
  let just_before = start - 10n
  meas tran level_start find v(vin) at = $&just_before
  let vin_start[index] = level_start
  meas tran level_window avg v(vin) from = $&start to = $&stop
  let vin_window[index] = level_window
  let index = index + 1
end

* STEP TIMING
* The lag of each change after its window falls is printed, so that a shift of the sequencer's
* timing against the stimulus shows; no row holds it.
meas tran fall5 when v(window) = $&half fall = 5
meas tran fall6 when v(window) = $&half fall = 6
meas tran fall7 when v(window) = $&half fall = 7
let lags = vector(3)
let lags[0] = 450.55u - fall5
let lags[1] = 550.55u - fall6
let lags[2] = 650.55u - fall7
let step_lag_min_us = 1e6 * vecmin(lags)
let step_lag_max_us = 1e6 * vecmax(lags)

* FIGURES
let code_2n = codes[0]
let code_63n = codes[1]
let code_2u = codes[2]
let code_2n_after_fall = codes[3]
let span_codes = code_2u - code_2n
let monotonic = (code_63n gt code_2n) and (code_2u gt code_63n)
let all_valid = valids[0] and valids[1] and valids[2] and valids[3]

* One LSB at the input, from this run's own window levels and span.
let lsb_mv = 1e3 * (vin_window[0] - vin_window[2]) / span_codes
let fall_error_lsb = 1e3 * (vin_start[3] - vin_start[0]) / lsb_mv
let rising_errors = vector(3)
let rising_errors[0] = abs(current_errors[0])
let rising_errors[1] = abs(current_errors[1])
let rising_errors[2] = abs(current_errors[2])
let current_error_pct = vecmax(rising_errors)
let current_error_after_fall_pct = current_errors[3]

let top_from = starts[2]
let top_to = starts[3]
meas tran vout_peak max v(xanalog.vout) from = $&top_from to = $&top_to
meas tran vdda_min min v(vdda) from = $&top_from to = $&top_to
let headroom_mv = 1e3 * (vdda_min - vout_peak)

echo "code_2n = $&code_2n"
echo "code_63n = $&code_63n"
echo "code_2u = $&code_2u"
echo "code_2n_after_fall = $&code_2n_after_fall"
echo "valid = $&all_valid"
echo "span_codes = $&span_codes"
echo "monotonic = $&monotonic"
echo "lsb_mv = $&lsb_mv"
echo "fall_error_lsb = $&fall_error_lsb"
echo "current_error_pct = $&current_error_pct"
echo "current_error_after_fall_pct = $&current_error_after_fall_pct"
echo "headroom_mv = $&headroom_mv"
echo "step_lag_min_us = $&step_lag_min_us"
echo "step_lag_max_us = $&step_lag_max_us"
.endc
.end
