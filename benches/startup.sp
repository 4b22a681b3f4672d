Corlex bias start-up from a supply ramp
.include $ROOT/spice/core.spice

* SUPPLY RAMP
* VDDA rises from 0 to its corner value in 10 us through 5 Ohm of supply wiring.
vsupply vsup 0 pwl(0 0 10u {vdd})
rsupply vsup vdda 5
vdigital vddd 0 pwl(0 0 10u {vddd})

xbias vdda 0 bias_wlr bias_amp bias_slope bias_cmp bias_pre vrst vdump bias

* CONSUMERS
* I_D is steered to the integrator's own vdump port, which reaches vdump through an ammeter. I_P
* goes to the summing node and the integrator is held in reset, so its amplifier carries I_P and
* no current of the amplifier or of C_INT reaches the ammeter.
vmeter_wlr bias_wlr load_wlr 0
vmeter_slope bias_slope load_slope 0
xcore vdda 0 vin vref vref vref gm_out naz vrst load_wlr core
xswitches vdda 0 vin vref vref vref gm_out naz vsum_wlr vdump
+ 0 vddd vddd 0 vddd 0 0 vddd 0 vddd switches
xintegrator vdda 0 vsum vout vrst vdump_int vddd 0 vddd 0 0 vddd bias_amp load_slope integrator
xcomparator vdda 0 vout vsum vddd 0 cmp bias_cmp comparator
vmeter_deint vdump_int vdump 0
cload cmp 0 5f
iin vin 0 63n
iref vref 0 63n

.control
set num_threads=1
save v(vrst) v(vdump) i(vmeter_wlr) i(vmeter_slope) i(vmeter_deint)
tran 20n 600u
let iwlr = i(vmeter_wlr)
let ideint = i(vmeter_deint)
let last = length(iwlr) - 1
let final_wlr = iwlr[last]
let final_deint = ideint[last]
let ib_na = 1e9 * final_wlr
let id_na = 1e9 * final_deint
let vrst_mv = 1e3 * v(vrst)[last]
let vdump_offset_mv = 1e3 * (v(vdump)[last] - v(vrst)[last])
let started = (final_wlr gt 30e-9) and (abs(v(vdump)[last] - v(vrst)[last]) lt 0.05)

* SETTLING OF I_D
* The last time I_D is outside 0.05% of its value at the end of the run.
let outside = time * (abs(ideint / final_deint - 1) gt 0.0005)
let id_settle_us = 1e6 * vecmax(outside)
let outside_wlr = time * (abs(iwlr / final_wlr - 1) gt 0.0005)
let ib_settle_us = 1e6 * vecmax(outside_wlr)
echo "started = $&started"
echo "ib_na = $&ib_na"
echo "id_na = $&id_na"
echo "vrst_mv = $&vrst_mv"
echo "vdump_offset_mv = $&vdump_offset_mv"
echo "ib_settle_us = $&ib_settle_us"
echo "id_settle_us = $&id_settle_us"
.endc
.end
