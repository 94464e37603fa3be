* ---------------------------------------------------------------------------
* sar_cal.spice   calibration logic in Icarus through d_cosim
* ---------------------------------------------------------------------------
* The bridges and the d_cosim instance are XSPICE models, the one kind of
* ideal element allowed here. Every delay and edge is set, because XSPICE
* defaults them to 1 ns.

.subckt sar_cal clk rst_n sel cmp
+ rep_code0 rep_code1 rep_code2 rep_code3 rep_code4 rep_code5 rep_en cmp_en en_a en_b
+ dac0 dac1 dac2 dac3 dac4 dac5 code0 code1 code2 code3 code4 code5
+ cal_done cal_fail cal_top vdd vss

* input bridges
Ainputs [%vd(clk vss) %vd(rst_n vss) %vd(sel vss) %vd(cmp vss)]
+ [d_clk d_rst_n d_sel d_cmp] sar_cal_input
.model sar_cal_input adc_bridge
+ in_low={0.5*vdd} in_high={0.5*vdd}                 $ one threshold at half the core rail
+ rise_delay=100p fall_delay=100p

* logic
* ivlng takes the module's ports in declaration order, inputs then outputs,
* and each vector MSB first.
Alogic [d_clk d_rst_n d_sel d_cmp]
+ [d_rep5 d_rep4 d_rep3 d_rep2 d_rep1 d_rep0 d_rep_en d_cmp_en d_en_a d_en_b
+  d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_cal_done d_cal_fail d_cal_top] sar_cal_logic
.model sar_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cal.vvp"]
+ delay=100p

* output bridges
Aoutputs [d_rep0 d_rep1 d_rep2 d_rep3 d_rep4 d_rep5 d_rep_en d_cmp_en d_en_a d_en_b
+  d_dac0 d_dac1 d_dac2 d_dac3 d_dac4 d_dac5 d_code0 d_code1 d_code2 d_code3 d_code4 d_code5
+  d_cal_done d_cal_fail d_cal_top]
+ [%vd(rep_code0 vss) %vd(rep_code1 vss) %vd(rep_code2 vss) %vd(rep_code3 vss)
+  %vd(rep_code4 vss) %vd(rep_code5 vss) %vd(rep_en vss) %vd(cmp_en vss)
+  %vd(en_a vss) %vd(en_b vss) %vd(dac0 vss) %vd(dac1 vss) %vd(dac2 vss)
+  %vd(dac3 vss) %vd(dac4 vss) %vd(dac5 vss) %vd(code0 vss) %vd(code1 vss)
+  %vd(code2 vss) %vd(code3 vss) %vd(code4 vss) %vd(code5 vss)
+  %vd(cal_done vss) %vd(cal_fail vss) %vd(cal_top vss)] sar_cal_output
.model sar_cal_output dac_bridge
+ out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p
.ends sar_cal
