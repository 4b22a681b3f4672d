Corlex supply power over one conversion at 63 nA
.include $ROOT/benches/include/top_harness.spice

vtarget target 0 63

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vddd) v(vdda_src) v(sel_in) v(xanalog.vrst) i(vsupply_a) i(vsupply_d)
tran 100n 226u
let half = vecmax(v(vddd)) / 2

* SECOND CONVERSION
meas tran first when v(sel_in) = $&half rise = 2
let last = first + 100u
meas tran analog_a avg i(vsupply_a) from = $&first to = $&last
meas tran logic_a avg i(vsupply_d) from = $&first to = $&last

* VRST THROUGH EVERY PHASE
* vrst carries no DC current, so its largest move over the conversion shows any load on it.
meas tran vrst_high max v(xanalog.vrst) from = $&first to = $&last
meas tran vrst_low min v(xanalog.vrst) from = $&first to = $&last
let vrst_move_uv = 1e6 * (vrst_high - vrst_low)

let vdda_volts = vecmax(v(vdda_src))
* The input and reference currents flow from vdda through the log diodes; they are not the IP's.
let analog_uw = 1e6 * vdda_volts * (-analog_a - 126n)
let logic_uw = 1e6 * vdda_volts * (-logic_a)
echo "analog_uw = $&analog_uw"
echo "logic_uw = $&logic_uw"
echo "vrst_move_uv = $&vrst_move_uv"
.endc
.end
