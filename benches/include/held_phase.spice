* Converter controls held in one phase, sources and wire loads, for the loop-gain benches
* The bench sets phase (0 integration, 1 de-integration, 2 auto-zero) and input_na. The reset
* switch stays closed in every phase, so that the amplifier carries the summing node's current at
* DC and an operating point exists. The comparator is held in its own auto-zero for the same
* reason, and the precharge gate is open.

.param integrate = {phase == 0 ? 1 : 0}
.param deintegrate = {phase == 1 ? 1 : 0}
.param autozero = {phase == 2 ? 1 : 0}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* INPUT AND REFERENCE
* Each source has 1 GOhm and 0.5 pF across it, returned to vdda - 0.4 V. The bench corrects the
* input source for the shunt's share where the input level matters.
vcal vcal 0 {vdd - 0.4}
iin vin 0 {input_na*1n}
rin vin vcal 1g
cin vin 0 0.5p
iref vref 0 63n
rref vref vcal 1g
cref vref 0 0.5p

* CONTROLS
vsel_in sel_in 0 {vddd*integrate}
vsel_in_b sel_in_b 0 {vddd*(1 - integrate)}
vsel_ref sel_ref 0 {vddd*(1 - integrate)}
vsel_ref_b sel_ref_b 0 {vddd*integrate}
vint int_gm 0 {vddd*integrate}
vint_b int_gm_b 0 {vddd*(1 - integrate)}
vpark park 0 {vddd*deintegrate}
vpark_b park_b 0 {vddd*(1 - deintegrate)}
vaz az_gm 0 {vddd*autozero}
vaz_b az_gm_b 0 {vddd*(1 - autozero)}
vped ped 0 {vddd*integrate}
vped_b ped_b 0 {vddd*(1 - integrate)}
vdeint deint 0 {vddd*deintegrate}
vdeint_b deint_b 0 {vddd*(1 - deintegrate)}
vrst rst 0 {vddd}
vrst_b rst_b 0 0
vcaz caz 0 {vddd}
vcaz_b caz_b 0 0
vpre pre 0 0
vpre_b pre_b 0 {vddd}

* HELD OFFSET
* Outside auto-zero C_AZ holds the level of the last one, within a few mV of vrst. With no DC
* path naz floats in the operating point and Newton fails, so 1 GOhm ties it to vrst plus the
* offset that the bench may set in voffset. With C_AZ that is a 160 Hz corner, far below every
* loop's crossover, and in auto-zero it loads the null loop by under 1 %.
voffset offset 0 0
ehold hold offset vrst 0 1
rhold naz hold 1g

* ESTIMATED WIRE LOADS
cw_vin vin 0 30f
cw_vref vref 0 30f
cw_inp inp 0 15f
cw_inn inn 0 15f
cw_gm_out gm_out 0 20f
cw_naz naz 0 10f
cw_vsum vsum 0 30f
cw_vout vout 0 40f
cw_vrst vrst 0 60f
cw_vdump vdump 0 60f
cw_cmp cmp 0 10f
cw_ibias_wlr ibias_wlr 0 30f
cw_ibias_slope ibias_slope 0 30f
cw_ibias_amp ibias_amp 0 30f
cw_ibias_cmp ibias_cmp 0 30f
cw_ibias_pre ibias_pre 0 30f
