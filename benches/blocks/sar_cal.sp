* sar_cal in d_cosim: cycles from reset release to cal_done, code found
* ---------------------------------------------------------------------------
* sar_cal.sp   calibration logic with a stand-in comparator
* ---------------------------------------------------------------------------

.include ../../spice/sar_cal.spice

* supplies and stimulus
Vdd     vdd      0        {vdd}
Vclk    clk_src  0        pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk    clk_src  clk      1k
Vrst    rst_src  0        pwl(0 0 199.5n 0 200.5n {vdd})
Rrst    rst_src  rst_n    1k
Vsel    sel_src  0        0
Rsel    sel_src  sel      1k

* comparator stand-in
* It passes when the buffered replica code is 23 or more, with rep_en and
* cmp_en high, and is built from smooth steps to keep the time step large.
Bcmp    cmp_src  0        v = {vdd}
+ * 0.5*(1 + tanh(40*(v(b_rep_en)/{vdd} - 0.5)))
+ * 0.5*(1 + tanh(40*(v(b_cmp_en)/{vdd} - 0.5)))
+ * 0.5*(1 + tanh(8*((v(b_rep0) + 2*v(b_rep1) + 4*v(b_rep2) + 8*v(b_rep3)
+ + 16*v(b_rep4) + 32*v(b_rep5))/{vdd} - 22.5)))
Rcmp    cmp_src  cmp      1k

* logic
Xdut    clk rst_n sel cmp
+ rep0 rep1 rep2 rep3 rep4 rep5 rep_en cmp_en en_a en_b
+ dac0 dac1 dac2 dac3 dac4 dac5 code0 code1 code2 code3 code4 code5
+ cal_done cal_fail cal_top vdd 0 sar_cal

* kit buffers, each loaded as a level shifter input
Xb0     b_rep0      rep0      vdd 0 sg13g2_buf_1
Xb1     b_rep1      rep1      vdd 0 sg13g2_buf_1
Xb2     b_rep2      rep2      vdd 0 sg13g2_buf_1
Xb3     b_rep3      rep3      vdd 0 sg13g2_buf_1
Xb4     b_rep4      rep4      vdd 0 sg13g2_buf_1
Xb5     b_rep5      rep5      vdd 0 sg13g2_buf_1
Xb6     b_rep_en    rep_en    vdd 0 sg13g2_buf_1
Xb7     b_cmp_en    cmp_en    vdd 0 sg13g2_buf_1
Xb8     b_en_a      en_a      vdd 0 sg13g2_buf_1
Xb9     b_en_b      en_b      vdd 0 sg13g2_buf_1
Xb10    b_dac0      dac0      vdd 0 sg13g2_buf_1
Xb11    b_dac1      dac1      vdd 0 sg13g2_buf_1
Xb12    b_dac2      dac2      vdd 0 sg13g2_buf_1
Xb13    b_dac3      dac3      vdd 0 sg13g2_buf_1
Xb14    b_dac4      dac4      vdd 0 sg13g2_buf_1
Xb15    b_dac5      dac5      vdd 0 sg13g2_buf_1
Xb16    b_code0     code0     vdd 0 sg13g2_buf_1
Xb17    b_code1     code1     vdd 0 sg13g2_buf_1
Xb18    b_code2     code2     vdd 0 sg13g2_buf_1
Xb19    b_code3     code3     vdd 0 sg13g2_buf_1
Xb20    b_code4     code4     vdd 0 sg13g2_buf_1
Xb21    b_code5     code5     vdd 0 sg13g2_buf_1
Xb22    b_cal_done  cal_done  vdd 0 sg13g2_buf_1
Xb23    b_cal_fail  cal_fail  vdd 0 sg13g2_buf_1
Xb24    b_cal_top   cal_top   vdd 0 sg13g2_buf_1

Cl0     b_rep0      0   5f
Cl1     b_rep1      0   5f
Cl2     b_rep2      0   5f
Cl3     b_rep3      0   5f
Cl4     b_rep4      0   5f
Cl5     b_rep5      0   5f
Cl6     b_rep_en    0   5f
Cl7     b_cmp_en    0   5f
Cl8     b_en_a      0   5f
Cl9     b_en_b      0   5f
Cl10    b_dac0      0   5f
Cl11    b_dac1      0   5f
Cl12    b_dac2      0   5f
Cl13    b_dac3      0   5f
Cl14    b_dac4      0   5f
Cl15    b_dac5      0   5f
Cl16    b_code0     0   5f
Cl17    b_code1     0   5f
Cl18    b_code2     0   5f
Cl19    b_code3     0   5f
Cl20    b_code4     0   5f
Cl21    b_code5     0   5f
Cl22    b_cal_done  0   5f
Cl23    b_cal_fail  0   5f
Cl24    b_cal_top   0   5f

.control
set num_threads=1
save vdd clk rst_n b_cal_done b_cal_fail b_cal_top b_code0 b_code1 b_code2 b_code3 b_code4 b_code5
tran 1n 6.4u

* cycles counts the rising clk edges after the release of rst_n, up to and
* including the edge that raises cal_done
let half = 0.5*v(vdd)[0]
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_first when v(clk)=$&half rise=1 td=$&t_release
meas tran t_done when v(b_cal_done)=$&half rise=1
let cycles = floor((t_done - t_first)/100n) + 1

* code and flags held after cal_done
meas tran v_code0 find v(b_code0) at=6.3u
meas tran v_code1 find v(b_code1) at=6.3u
meas tran v_code2 find v(b_code2) at=6.3u
meas tran v_code3 find v(b_code3) at=6.3u
meas tran v_code4 find v(b_code4) at=6.3u
meas tran v_code5 find v(b_code5) at=6.3u
meas tran v_fail  find v(b_cal_fail) at=6.3u
meas tran v_top   find v(b_cal_top) at=6.3u
let code_found = (v_code0 gt half) + 2*(v_code1 gt half) + 4*(v_code2 gt half)
+ + 8*(v_code3 gt half) + 16*(v_code4 gt half) + 32*(v_code5 gt half)

echo "cycles = $&cycles"
let fail_found = v_fail gt half
let top_found  = v_top gt half
echo "code_found = $&code_found"
echo "cal_fail = $&fail_found"
echo "cal_top = $&top_found"
.endc
