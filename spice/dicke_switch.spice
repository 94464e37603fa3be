* ---------------------------------------------------------------------------
* dicke_switch.spice   top level of the D-band Dicke switch
* ---------------------------------------------------------------------------

.subckt dicke_switch common throw_a throw_b clk rst_n sel iref vref
+ cal_done cal_fail cal_top code0 code1 code2 code3 code4 code5 vdd vdrive vss

* ---------------------------------------------------------------------------
* RF path
* ---------------------------------------------------------------------------

XRF     common throw_a throw_b node_a coll_a node_b coll_b vss rf_path

* base feeds
XLFa    base_a  line_a  rf_inductor  l=300p   q=15       $ 235 ohm at 125 GHz keeps the base off the RF path
XLFb    base_b  line_b  rf_inductor  l=300p   q=15

XSH     node_a base_a coll_a node_b base_b coll_b vss shunt_pair

* ---------------------------------------------------------------------------
* Base drive
* ---------------------------------------------------------------------------

XDACa   line_a dac0_b dac1_b dac2_b dac3_b dac4_b dac5_b en_a_b steer_b vbp vbc vdd vdrive vss base_dac
XDACb   line_b dac0_b dac1_b dac2_b dac3_b dac4_b dac5_b en_b_b steer_b vbp vbc vdd vdrive vss base_dac

XCWla   line_a  vss     cparasitic   c=20f                $ base line, DAC to feed inductor
XCWlb   line_b  vss     cparasitic   c=20f

XBIAS   iref rep_en_b vbp vbc isink_cmp isink_rep vdd vdrive vss bias

* ---------------------------------------------------------------------------
* Calibration front end
* ---------------------------------------------------------------------------

XREP    rcode0_b rcode1_b rcode2_b rcode3_b rcode4_b rcode5_b rep_en_b vbp vbc isink_rep
+       vref cmp_p cmp_m vdd vdrive vss replica
XCMP    cmp_p cmp_m cmp_out cmp_en_b isink_cmp vdd vss comparator

* ---------------------------------------------------------------------------
* Logic and its buffers
* ---------------------------------------------------------------------------

* inputs
XBIclk  clk_l     clk       vdd vss sg13g2_buf_1
XBIrst  rst_n_l   rst_n     vdd vss sg13g2_buf_1
XBIsel  sel_l     sel       vdd vss sg13g2_buf_1
XBIcmp  cmp_l     cmp_out   vdd vss sg13g2_buf_1

XLOGIC  clk_l rst_n_l sel_l cmp_l
+       rcode0_l rcode1_l rcode2_l rcode3_l rcode4_l rcode5_l rep_en_l cmp_en_l en_a_l en_b_l
+       dac0_l dac1_l dac2_l dac3_l dac4_l dac5_l code0_l code1_l code2_l code3_l code4_l code5_l
+       cal_done_l cal_fail_l cal_top_l vdd vss sar_cal

* to the replica, comparator and bias
XBr0    rcode0_b  rcode0_l  vdd vss sg13g2_buf_1
XBr1    rcode1_b  rcode1_l  vdd vss sg13g2_buf_1
XBr2    rcode2_b  rcode2_l  vdd vss sg13g2_buf_1
XBr3    rcode3_b  rcode3_l  vdd vss sg13g2_buf_1
XBr4    rcode4_b  rcode4_l  vdd vss sg13g2_buf_1
XBr5    rcode5_b  rcode5_l  vdd vss sg13g2_buf_1
XBren   rep_en_b  rep_en_l  vdd vss sg13g2_buf_2          $ replica, bias and its sinks
XBcen   cmp_en_b  cmp_en_l  vdd vss sg13g2_buf_1

* to the main DACs, shared by both sides
XBd0    dac0_b    dac0_l    vdd vss sg13g2_buf_2          $ two DACs of level shifters
XBd1    dac1_b    dac1_l    vdd vss sg13g2_buf_2
XBd2    dac2_b    dac2_l    vdd vss sg13g2_buf_2
XBd3    dac3_b    dac3_l    vdd vss sg13g2_buf_2
XBd4    dac4_b    dac4_l    vdd vss sg13g2_buf_2
XBd5    dac5_b    dac5_l    vdd vss sg13g2_buf_2
XBena   en_a_b    en_a_l    vdd vss sg13g2_buf_2
XBenb   en_b_b    en_b_l    vdd vss sg13g2_buf_2
XBst    steer_b   cal_done_l  vdd vss sg13g2_buf_2          $ two DACs of level shifters

* IP outputs
XBo0    code0     code0_l   vdd vss sg13g2_buf_2
XBo1    code1     code1_l   vdd vss sg13g2_buf_2
XBo2    code2     code2_l   vdd vss sg13g2_buf_2
XBo3    code3     code3_l   vdd vss sg13g2_buf_2
XBo4    code4     code4_l   vdd vss sg13g2_buf_2
XBo5    code5     code5_l   vdd vss sg13g2_buf_2
XBodn   cal_done  cal_done_l vdd vss sg13g2_buf_2
XBofl   cal_fail  cal_fail_l vdd vss sg13g2_buf_2
XBotp   cal_top   cal_top_l  vdd vss sg13g2_buf_2

* control wiring
XCWen   en_a_b    vss     cparasitic   c=15f              $ enables run to both DACs
XCWeb   en_b_b    vss     cparasitic   c=15f
XCWcp   cmp_out   vss     cparasitic   c=5f
.ends dicke_switch
