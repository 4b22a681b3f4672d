* Converter harness: supplies, clock, reset, sources, the analog top and the sequencer

.include $ROOT/spice/corlex.spice
.include $ROOT/spice/sequencer.spice

* SUPPLIES
* 5 Ohm of supply wiring on each rail.
vsupply_a vdda_src 0 {vdd}
rsupply_a vdda_src vdda 5
vsupply_d vddd_src 0 {vddd}
rsupply_d vddd_src vddd 5

* CLOCK AND RESET
* 5 MHz with 1 ns edges from a 1 kOhm source. Reset is released between two rising edges.
vclock clock_src 0 pulse(0 {vddd} 100n 1n 1n 99n 200n)
rclock clock_src clk 1k
vreset reset_src 0 pwl(0 0 1u 0 1.001u {vddd})
rreset reset_src rst_n 1k

* INPUT AND REFERENCE SOURCES
.include $ROOT/benches/include/sources.spice

xanalog vdda 0 vddd 0 vin vref cmp
+ sel_in sel_in_b sel_ref sel_ref_b int_gm int_gm_b park park_b az_gm az_gm_b
+ ped ped_b deint deint_b rst rst_b caz caz_b pre pre_b corlex
xdigital vddd 0 clk rst_n cmp
+ sel_in sel_in_b sel_ref sel_ref_b int_gm int_gm_b park park_b az_gm az_gm_b
+ ped ped_b deint deint_b rst rst_b caz caz_b pre pre_b
+ code0 code1 code2 code3 code4 code5 code6 code7 valid under over window corlex_digital
