Corlex sequencer harness smoke test
.option method=gear reltol=1e-4

.include $ROOT/spice/sequencer.spice

* SUPPLY AND CLOCK
vdd_d vddd 0 {vddd}
vss_d vssd 0 0
vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 99n 200n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 1.03u 0 1.031u {vddd})
rrst rst_src rst_n 1k

* BENCH COMPARATOR
* A dual-slope integrator driven by the sequencer's own controls. It charges
* from iin during int_gm, discharges at 100 nA during deint and is cleared by
* rst, so the trip comes 128 iin / 100 nA clocks after de-integration starts.
.param ramp_c = 10p
vin iin 0 pwl(0 75n 110u 75n 110.1u 150n)
bint 0 ramp i = v(iin)*v(int_gm)/{vddd} - 100n*v(deint)/{vddd} - 1m*v(ramp)*v(rst)/{vddd}
cint ramp 0 {ramp_c}
rramp ramp 0 1t
bcmp cmp_src 0 v = {vddd}*0.5*(1 - tanh(v(ramp)/2m))
rcmp cmp_src cmp 1k

* SEQUENCER
xdig vddd vssd clk rst_n cmp
+ sel_in sel_in_b sel_ref sel_ref_b int_gm int_gm_b park park_b az_gm az_gm_b
+ ped ped_b deint deint_b rst rst_b caz caz_b pre pre_b
+ code0 code1 code2 code3 code4 code5 code6 code7 valid under over window corlex_digital

* LOADS
cl_int int_gm 0 20f
cl_deint deint 0 20f
cl_rst rst 0 20f

.control
set num_threads=1
save vddd int_gm code0 code1 code2 code3 code4 code5 code6 code7
tran 20n 210u

* INTEGRATION LENGTH
* Each clock must count once, so the first integration lasts 128 periods.
meas tran int_start when v(int_gm)=0.5 rise=1
meas tran int_end when v(int_gm)=0.5 fall=1
let integration_clocks = (int_end - int_start)/200n
echo "integration_clocks = $&integration_clocks"

* CODES
* Each code is read from the last saved point before its read time, 20 us
* after it is registered.
foreach conversion 1 2
  let at = $conversion*100u + 5u
  let point = mean(time le at)*length(time) - 1
  let threshold = v(vddd)[point]/2
  let value = 0
  let weight = 1
  let bit = 0
  while bit lt 8
    set node = code$&bit
    let level = v($node)[point]
    let value = value + weight*(level gt threshold)
    let weight = 2*weight
    let bit = bit + 1
  end
  echo "code$conversion = $&value"
end
rusage time
.endc

.end
