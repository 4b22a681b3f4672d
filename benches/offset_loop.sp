WLR null loop gain in auto-zero, Middlebrook double injection at C_AZ, real neighbours
.option method=gear reltol=1e-4

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* BIAS CELL AND THE LOADS OF ITS OTHER OUTPUTS
xbias vdda 0 ibias_wlr ibias_amp ibias_slope ibias_cmp ibias_pre vrst vdump bias
xload_amp ibias_amp ibias_amp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xload_cmp ibias_cmp ibias_cmp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_pre ibias_pre ibias_pre 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xload_slope slope_mid ibias_slope 0 0 sg13_lv_nmos w=6u l=400u ng=2 m=1
xload_slope_cas ibias_slope ibias_slope slope_mid 0 sg13_lv_nmos w=8u l=4u ng=2 m=1

* LOG PAIR AND BENCH SOURCES, 63 NA EACH
vcal vcal 0 {vdd - 0.4}
iin vin 0 63n
rin vin vcal 1g
cin vin 0 0.5p
iref vref 0 63n
rref vref vcal 1g
cref vref 0 0.5p
xlogpair vdda vin vref logpair

* AUTO-ZERO STATE
* The loop is cut between the switches cell and naz, where C_AZ sits, and both injections are
* made there so the loading on either side is kept. The summing-node throw is open and returns
* to vdump.
xdut vdda 0 inp inn out naz vrst ibias_wlr wlr
xswitches vdda 0 vin vref inp inn out return vdump vdump
+ 0 vddd vddd 0 vddd 0 0 vddd 0 vddd switches
cw_out out 0 20f
cw_naz naz 0 10f
vinj naz return dc 0 ac 1
iinj 0 naz dc 0 ac 0

.control
set num_threads=1
save v(naz) v(return) i(vinj)

* voltage injection
ac dec 40 10 100meg
let tv = -v(return)/v(naz)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 100meg
let iy = -i(vinj)
let ti = -iy/(iy + 1)

let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac ugf when tmag=1 fall=1
meas ac ph_ugf find tph when tmag=1 fall=1
meas ac dc_gain find tmag at=10
set ugf = $&ugf
let pm = 180 + ph_ugf
set pm = $&pm
let ugf_khz = $ugf/1e3
let phase_margin_deg = $pm
let loop_gain_db = 20*log10(dc_gain)
echo "ugf_khz = $&ugf_khz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "loop_gain_db = $&loop_gain_db"
.endc

.end
