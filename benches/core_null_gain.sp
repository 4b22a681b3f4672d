Drawn core alone: null-loop gain of the WLR on the log pair's 63 nA level
.option method=gear reltol=1e-4

* The core configuration judges the drawn cells by themselves, so the bias port and vrst come
* from sources at the bias cell's typical levels (120 nA and 458 mV on the startup bench). The
* null gain is a ratio of two conductances of the same tail and moves little with them.
.param ib_corner = 120n
.param vrst_corner = 0.458

* SUPPLY AND LOG PAIR
vdda vdda 0 {vdd}
iin vin 0 63n
iref vref 0 63n
xlogpair vdda vin vref logpair

* DRAWN WLR
* inp and inn sit on the log pair's 63 nA levels, out and naz are held at vrst by ammeters.
vrst vrst_src 0 {vrst_corner}
rrst vrst_src vrst 60k
ibias vdda ibias {ib_corner}
vout out 0 dc {vrst_corner}
vnaz naz 0 dc {vrst_corner}
xdut vdda 0 vin vref out naz vrst ibias wlr

.control
set num_threads=1
save i(vout)
op
alter @vout[acmag] = 1
* Each AC run is a plot of its own, so the conductances are kept as variables.
ac lin 1 1 1
let value = -real(i(vout))
set gout = $&value
alter @vout[acmag] = 0
alter @vnaz[acmag] = 1
ac lin 1 1 1
let value = -real(i(vout))
set gnull = $&value
let null_gain = $gnull / $gout
let gout_ns = 1e9 * $gout
let gnull_us = 1e6 * $gnull
echo "gout_ns = $&gout_ns"
echo "gnull_us = $&gnull_us"
echo "null_gain = $&null_gain"
.endc
.end
