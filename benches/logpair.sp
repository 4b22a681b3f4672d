Corlex log pair characterisation
* INPUT AND REFERENCE SOURCES
* Each source has 1 GOhm and 0.5 pF across it, calibrated at vdda - 0.4 V, and an ammeter
* reads the current that reaches the diode.
vdd vdda 0 {vdd}
vcal vcal 0 {vdd - 0.4}
iin src_in 0 63n
rin src_in vcal 1g
cin src_in 0 0.5p
vmeter_in vin src_in 0
iref src_ref 0 63n
rref src_ref vcal 1g
cref src_ref 0 0.5p
vmeter_ref vref src_ref 0

xdut vdda vin vref logpair

* TEMPERATURE READOUT
btemp tempc 0 v = temper
rtemp tempc 0 1meg

.control
set num_threads=1

* CURRENT STEPS
* One operating point each, in this order: op1 to op6.
foreach current 2n 20n 63n 200n 2u 2.02u
  alter iin dc = $current
  op
end
let id_2n = op1.vmeter_in#branch
let id_20n = op2.vmeter_in#branch
let id_63n = op3.vmeter_in#branch
let id_200n = op4.vmeter_in#branch
let id_2u = op5.vmeter_in#branch
let id_2u01 = op6.vmeter_in#branch
let vsg_2n = op1.vdda - op1.vin
let vsg_20n = op2.vdda - op2.vin
let vsg_63n = op3.vdda - op3.vin
let vsg_200n = op4.vdda - op4.vin
let vsg_2u = op5.vdda - op5.vin
let vsg_2u01 = op6.vdda - op6.vin
let vd_2n = op1.vref - op1.vin
let vd_2u = op5.vref - op5.vin
let phit = 8.617333e-5 * (op1.tempc + 273.15)

* SLOPE FACTOR AND LOG LINE
let n_p = (vsg_200n - vsg_20n) / (phit * ln(id_200n / id_20n))
let line_2n = vsg_63n + n_p * phit * ln(id_2n / id_63n)
let line_2u = vsg_63n + n_p * phit * ln(id_2u / id_63n)
let codes_per_volt = 200 / (n_p * phit * ln(id_2u / id_2n))
let err_2n_codes = (vsg_2n - line_2n) * codes_per_volt
let err_2u_codes = (vsg_2u - line_2u) * codes_per_volt

* INVERSION COEFFICIENT AT 2 UA FROM GM/ID
let gm_ratio = n_p * phit * ln(id_2u01 / id_2u) / (vsg_2u01 - vsg_2u)
let ic_2u = ((2 / gm_ratio - 1)^2 - 1) / 4

let vd_2n_mv = 1e3 * vd_2n
let vd_2u_mv = 1e3 * vd_2u
let span_phit = (vsg_2u - vsg_2n) / phit
let vsd_2n_phit = vsg_2n / phit
echo "vsg_2n = $&vsg_2n"
echo "vsg_63n = $&vsg_63n"
echo "vsg_2u = $&vsg_2u"
echo "vsd_2n_phit = $&vsd_2n_phit"
echo "vd_2n_mv = $&vd_2n_mv"
echo "vd_2u_mv = $&vd_2u_mv"
echo "n_p = $&n_p"
echo "span_phit = $&span_phit"
echo "ic_2u = $&ic_2u"
echo "log_error_2n_codes = $&err_2n_codes"
echo "log_error_2u_codes = $&err_2u_codes"

* TRANSFER CURVE FOR THE MODEL
* 51 source settings, 10^0.1 apart about 63 nA. Each line gives the diode's own current, read by
* the ammeter, and its Vsg. Every op makes a new plot, so the loop counts in a shell variable.
set step = 0
while $step < 51
  let value = 63n * 10^(($step - 25) / 10)
  alter iin dc = $&value
  op
  let current = vmeter_in#branch
  let vsg = vdda - vin
  echo "logpair_curve $&current $&vsg"
  let value = $step + 1
  set step = $&value
end
.endc
.end
