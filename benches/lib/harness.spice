* ---------------------------------------------------------------------------
* harness.spice   supplies, references, control and loads of the IP
* ---------------------------------------------------------------------------
* The deck sets the select waveform (sel_s) and the RF terminations.

.param t_rst=320n vref_v=0.1

* supplies, through package resistance
Vvdd     vdd_s     0        {vdd}
Rvdd     vdd_s     vdd      0.3
Cvdd     vdd       0        1n
Vvdrive  vdrive_s  0        {vdrive}
Rvdrive  vdrive_s  vdrive   0.3
Cvdrive  vdrive    0        1n

* 10 MHz clock and reset, released between clock edges
Vclk     clk_s     0        pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk     clk_s     clk      50
Vrst     rst_s     0        pwl(0 0 {t_rst} 0 {t_rst+1n} {vdd})
Rrst     rst_s     rst_n    1k
Rsel     sel_s     sel      1k

* references
Vvref    vref_s    0        {vref_v}
Rvref    vref_s    vref     100
Iiref    0         iref     10u
Riref    iref      0        10meg

Xdut     common throw_a throw_b clk rst_n sel iref vref cal_done cal_fail cal_top
+        code0 code1 code2 code3 code4 code5 vdd vdrive 0 dicke_switch

* next stage on every logic output
XLdone   ld_done  cal_done vdd 0 sg13g2_inv_1
XLfail   ld_fail  cal_fail vdd 0 sg13g2_inv_1
XLtop    ld_top   cal_top  vdd 0 sg13g2_inv_1
XLc0     ld_c0    code0    vdd 0 sg13g2_inv_1
XLc1     ld_c1    code1    vdd 0 sg13g2_inv_1
XLc2     ld_c2    code2    vdd 0 sg13g2_inv_1
XLc3     ld_c3    code3    vdd 0 sg13g2_inv_1
XLc4     ld_c4    code4    vdd 0 sg13g2_inv_1
XLc5     ld_c5    code5    vdd 0 sg13g2_inv_1
