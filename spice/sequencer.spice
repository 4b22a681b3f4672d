* Corlex sequencer harness: the RTL in d_cosim, kit cells at every analog edge

.subckt corlex_digital vddd vssd clk rst_n cmp
+ sel_in sel_in_b sel_ref sel_ref_b int_gm int_gm_b park park_b az_gm az_gm_b
+ ped ped_b deint deint_b rst rst_b caz caz_b pre pre_b
+ code0 code1 code2 code3 code4 code5 code6 code7 valid under over window

* INPUT CELLS
* The clock reaches its bridge straight from the bench source. A transistor-level clock buffer
* switching every 100 ns tripled the time points of the whole converter run.
rin_clk clk clk_cell 1
xin_rst rst_n_cell rst_n vddd vssd sg13g2_buf_1
xin_cmp cmp_cell cmp vddd vssd sg13g2_buf_1

ain [%vd(clk_cell vssd) %vd(rst_n_cell vssd) %vd(cmp_cell vssd)]
+ [d_clk d_rst_n d_cmp] seq_in

* SEQUENCER RTL
* Vector order follows the port order of corlex_seq, code MSB first.
aseq [d_clk d_rst_n d_cmp]
+ [d_sel_in d_sel_in_b d_sel_ref d_sel_ref_b d_int_gm d_int_gm_b d_park d_park_b
+  d_az_gm d_az_gm_b d_ped d_ped_b d_deint d_deint_b d_rst d_rst_b d_caz d_caz_b d_pre d_pre_b
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_under d_over d_window]
+ seq_rtl

* CONTROL OUTPUTS
aout [d_sel_in d_sel_in_b d_sel_ref d_sel_ref_b d_int_gm d_int_gm_b d_park d_park_b
+ d_az_gm d_az_gm_b d_ped d_ped_b d_deint d_deint_b d_rst d_rst_b d_caz d_caz_b d_pre d_pre_b]
+ [a_sel_in a_sel_in_b a_sel_ref a_sel_ref_b a_int_gm a_int_gm_b a_park a_park_b
+ a_az_gm a_az_gm_b a_ped a_ped_b a_deint a_deint_b a_rst a_rst_b a_caz a_caz_b a_pre a_pre_b] seq_out

xout_sel_in sel_in a_sel_in vddd vssd sg13g2_buf_2
xout_sel_in_b sel_in_b a_sel_in_b vddd vssd sg13g2_buf_2
xout_sel_ref sel_ref a_sel_ref vddd vssd sg13g2_buf_2
xout_sel_ref_b sel_ref_b a_sel_ref_b vddd vssd sg13g2_buf_2
xout_int_gm int_gm a_int_gm vddd vssd sg13g2_buf_2
xout_int_gm_b int_gm_b a_int_gm_b vddd vssd sg13g2_buf_2
xout_park park a_park vddd vssd sg13g2_buf_2
xout_park_b park_b a_park_b vddd vssd sg13g2_buf_2
xout_az_gm az_gm a_az_gm vddd vssd sg13g2_buf_2
xout_az_gm_b az_gm_b a_az_gm_b vddd vssd sg13g2_buf_2
xout_ped ped a_ped vddd vssd sg13g2_buf_2
xout_ped_b ped_b a_ped_b vddd vssd sg13g2_buf_2
xout_deint deint a_deint vddd vssd sg13g2_buf_2
xout_deint_b deint_b a_deint_b vddd vssd sg13g2_buf_2
xout_rst rst a_rst vddd vssd sg13g2_buf_2
xout_rst_b rst_b a_rst_b vddd vssd sg13g2_buf_2
xout_caz caz a_caz vddd vssd sg13g2_buf_2
xout_caz_b caz_b a_caz_b vddd vssd sg13g2_buf_2
xout_pre pre a_pre vddd vssd sg13g2_buf_2
xout_pre_b pre_b a_pre_b vddd vssd sg13g2_buf_2

* RESULT OUTPUTS
ares [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_valid d_under d_over d_window]
+ [code0 code1 code2 code3 code4 code5 code6 code7 valid under over window] seq_out

* BRIDGE MODELS
* The input bridge has one threshold at half the supply. With a window
* between in_low and in_high it emits X on every slow edge, and Icarus
* counts 0 to X and X to 1 as two rising edges.
.model seq_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=100p fall_delay=100p
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ input_load=1f t_rise=200p t_fall=200p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/corlex_seq.vvp"]

.ends corlex_digital
