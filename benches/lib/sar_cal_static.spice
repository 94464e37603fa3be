* ---------------------------------------------------------------------------
* sar_cal_static.spice   logic held at static levels, for short runs
* ---------------------------------------------------------------------------
* Stands in for the d_cosim logic where a run is too short or too finely
* stepped to calibrate: every output is a level set by the deck's .param
* values, and the kit buffers of the top level still drive the blocks.
*   st_code    held main DAC code     st_rcode   replica DAC code
*   st_en_a    main DAC a on          st_en_b    main DAC b on
*   st_rep_en  replica powered        st_cmp_en  comparator released
*   st_done    cal_done level         st_fail    cal_fail level
*   st_top     cal_top level
* As in the logic, dac0 to dac5 carry the held code while either main DAC is
* armed.

.subckt sar_cal clk rst_n sel cmp rep_code0 rep_code1 rep_code2 rep_code3 rep_code4 rep_code5
+ rep_en cmp_en en_a en_b dac0 dac1 dac2 dac3 dac4 dac5 code0 code1 code2 code3 code4 code5
+ cal_done cal_fail cal_top vdd vss

* inputs end on a gate load
Cclk   clk    vss  2f
Crst   rst_n  vss  2f
Csel   sel    vss  2f
Ccmp   cmp    vss  2f

Vr0    rep_code0  vss  {vdd*(floor(st_rcode/1)  - 2*floor(st_rcode/2))}
Vr1    rep_code1  vss  {vdd*(floor(st_rcode/2)  - 2*floor(st_rcode/4))}
Vr2    rep_code2  vss  {vdd*(floor(st_rcode/4)  - 2*floor(st_rcode/8))}
Vr3    rep_code3  vss  {vdd*(floor(st_rcode/8)  - 2*floor(st_rcode/16))}
Vr4    rep_code4  vss  {vdd*(floor(st_rcode/16) - 2*floor(st_rcode/32))}
Vr5    rep_code5  vss  {vdd*(floor(st_rcode/32) - 2*floor(st_rcode/64))}
Vren   rep_en     vss  {vdd*st_rep_en}
Vcen   cmp_en     vss  {vdd*st_cmp_en}
Vena   en_a       vss  {vdd*st_en_a}
Venb   en_b       vss  {vdd*st_en_b}

Vd0    dac0  vss  {vdd*min(1, st_en_a + st_en_b)*(floor(st_code/1)  - 2*floor(st_code/2))}
Vd1    dac1  vss  {vdd*min(1, st_en_a + st_en_b)*(floor(st_code/2)  - 2*floor(st_code/4))}
Vd2    dac2  vss  {vdd*min(1, st_en_a + st_en_b)*(floor(st_code/4)  - 2*floor(st_code/8))}
Vd3    dac3  vss  {vdd*min(1, st_en_a + st_en_b)*(floor(st_code/8)  - 2*floor(st_code/16))}
Vd4    dac4  vss  {vdd*min(1, st_en_a + st_en_b)*(floor(st_code/16) - 2*floor(st_code/32))}
Vd5    dac5  vss  {vdd*min(1, st_en_a + st_en_b)*(floor(st_code/32) - 2*floor(st_code/64))}
Vc0    code0 vss  {vdd*(floor(st_code/1)  - 2*floor(st_code/2))}
Vc1    code1 vss  {vdd*(floor(st_code/2)  - 2*floor(st_code/4))}
Vc2    code2 vss  {vdd*(floor(st_code/4)  - 2*floor(st_code/8))}
Vc3    code3 vss  {vdd*(floor(st_code/8)  - 2*floor(st_code/16))}
Vc4    code4 vss  {vdd*(floor(st_code/16) - 2*floor(st_code/32))}
Vc5    code5 vss  {vdd*(floor(st_code/32) - 2*floor(st_code/64))}
Vdone  cal_done  vss  {vdd*st_done}
Vfail  cal_fail  vss  {vdd*st_fail}
Vtop   cal_top   vss  {vdd*st_top}
.ends sar_cal
