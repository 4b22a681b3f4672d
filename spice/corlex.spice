* Corlex analog top

.include $ROOT/spice/core.spice

.subckt corlex vdda vssa vddd vssd vin vref cmp
+ sel_in sel_in_b sel_ref sel_ref_b int_gm int_gm_b park park_b az_gm az_gm_b
+ ped ped_b deint deint_b rst rst_b caz caz_b pre pre_b

xcore vdda vssa vin vref inp inn gm_out naz vrst ibias_wlr core
xswitches vdda vssa vin vref inp inn gm_out naz vsum vdump
+ sel_in sel_in_b sel_ref sel_ref_b az_gm az_gm_b int_gm int_gm_b park park_b switches
xintegrator vdda vssa vsum vout vrst vdump rst rst_b ped ped_b deint deint_b
+ ibias_amp ibias_slope integrator
xprecharge vdda vssa vin inp pre pre_b ibias_pre precharge
xcomparator vdda vssa vout vsum caz caz_b cmp ibias_cmp comparator
xbias vdda vssa ibias_wlr ibias_amp ibias_slope ibias_cmp ibias_pre vrst vdump bias

* ESTIMATED WIRE LOADS
* The estimated routes between cells, until the top is drawn: 0.2 fF/um on the floorplan's lengths.
cw_vin vin vssa 30f
cw_vref vref vssa 30f
cw_inp inp vssa 15f
cw_inn inn vssa 15f
cw_gm_out gm_out vssa 20f
cw_naz naz vssa 10f
cw_vsum vsum vssa 30f
cw_vout vout vssa 40f
cw_vrst vrst vssa 60f
cw_vdump vdump vssa 60f
cw_cmp cmp vssa 10f
cw_ibias_wlr ibias_wlr vssa 30f
cw_ibias_slope ibias_slope vssa 30f
cw_ibias_amp ibias_amp vssa 30f
cw_ibias_cmp ibias_cmp vssa 30f
cw_ibias_pre ibias_pre vssa 30f
.ends corlex
