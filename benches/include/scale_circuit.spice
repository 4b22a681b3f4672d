* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* BIAS CELL AND ITS CONSUMERS
* The WLR and the integrator take their own bias lines through ammeters. The comparator and
* precharge lines end in diodes of their cells' input size.
xbias vdda 0 ibias_wlr ibias_amp ibias_slope ibias_cmp ibias_pre vrst vdump bias
vmeter_wlr ibias_wlr load_wlr 0
xload_cmp ibias_cmp ibias_cmp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_pre ibias_pre ibias_pre 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* SLOPE CHAIN
* Held in reset with I_P on the summing node and I_D on the integrator's own vdump port, which
* reaches vdump through an ammeter, as in the start-up bench.
xintegrator vdda 0 vsum vout vrst vdump_int vddd 0 vddd 0 0 vddd ibias_amp ibias_slope integrator
vmeter_deint vdump_int vdump 0

* LOG PAIR AND BENCH SOURCES
* Each source has 1 GOhm and 0.5 pF across it, returned to vdda - 0.4 V, and is set so that the
* diode itself carries the named current.
vcal vcal 0 {vdd - 0.4}
iin src_in 0 63n
rin src_in vcal 1g
cin src_in 0 0.5p
vmeter_in vin src_in 0
iref vref 0 63n
rref vref vcal 1g
cref vref 0 0.5p
xlogpair vdda vin vref logpair

* WLR
* inp sits vd below vin and inn on vref. out is held at the vrst level, as the summing node
* holds it, and naz by a source that takes the level the null loop would store.
vd vin inp dc 0
vout out 0 dc 0.5
vnaz naz 0 dc 0.5
xdut vdda 0 inp vref out naz vrst load_wlr wlr

* RUN TEMPERATURE
btk tk 0 v=temper+273.15
rtk tk 0 1meg
