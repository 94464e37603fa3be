* base_dac: code sweep, enable settling and off leakage into the shunt

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
Vdd     vdd     0  {vdd}
Vdrive  vdrive  0  {vdrive}
Iref    0       iref_src  dc 10u
Rref    iref_src  0       10meg                   $ output resistance of the reference
Rpin    iref_src  iref    1k
Cpin    iref      0       1p

* ---------------------------------------------------------------------------
* Code and enable through kit buffers
* ---------------------------------------------------------------------------
Vd0     d0_src  0  dc {vdd}
Vd1     d1_src  0  dc {vdd}
Vd2     d2_src  0  dc {vdd}
Vd3     d3_src  0  dc {vdd}
Vd4     d4_src  0  dc {vdd}
Vd5     d5_src  0  dc {vdd}
Ven     en_src  0  dc {vdd} pulse(0 {vdd} 100n 1n 1n 1000n 3000n)
Vst     st_src  0  dc {vdd}                        $ units in use to the base, as after cal_done
Vrep    rep_src 0  dc {vdd}
XB0     d0      d0_src   vdd  0  sg13g2_buf_2
XB1     d1      d1_src   vdd  0  sg13g2_buf_2
XB2     d2      d2_src   vdd  0  sg13g2_buf_2
XB3     d3      d3_src   vdd  0  sg13g2_buf_2
XB4     d4      d4_src   vdd  0  sg13g2_buf_2
XB5     d5      d5_src   vdd  0  sg13g2_buf_2
XBen    en      en_src   vdd  0  sg13g2_buf_2
XBst    steer   st_src   vdd  0  sg13g2_buf_2
XBrep   rep_en  rep_src  vdd  0  sg13g2_buf_2

* ---------------------------------------------------------------------------
* Bias, with its core sinks loaded by stand-in resistors to vdd
* ---------------------------------------------------------------------------
Xbias   iref rep_en vbp vbc sink_cmp sink_rep vdd vdrive 0  bias
Vscmp   vdd     load_cmp  0
Rscmp   load_cmp  sink_cmp  40k
Vsrep   vdd     load_rep  0
Rsrep   load_rep  sink_rep  8k

* ---------------------------------------------------------------------------
* DAC, feed inductor and shunt
* ---------------------------------------------------------------------------
* The DAC's own drive current is read apart from the bias branches.
Vidac   vdrive  vdrive_dac  0
Xdac    dac_out d0 d1 d2 d3 d4 d5 en steer vbp vbc vdd vdrive_dac 0  base_dac
Xfeed   dac_out base_a  rf_inductor  l=300p q=15
Xshunt  emit_a base_a coll_a emit_b base_b coll_b 0  shunt_pair
Rea     emit_a  0  0.1
Rca     coll_a  0  0.1
Reb     emit_b  0  0.1
Rcb     coll_b  0  0.1
Rbb     base_b  0  1k                                  $ the other side stays off

.option num_threads=1

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Code sweep, enable high
* ---------------------------------------------------------------------------
op
let vdd_now = v(vdd)
set vdd_value = $&vdd_now
destroy
setplot const
let ibase_code = vector(64)
let idac_code = vector(64)
let k = 0
while k < 64
  let b0 = $vdd_value*(k - 2*floor(k/2))
  let b1 = $vdd_value*(floor(k/2) - 2*floor(k/4))
  let b2 = $vdd_value*(floor(k/4) - 2*floor(k/8))
  let b3 = $vdd_value*(floor(k/8) - 2*floor(k/16))
  let b4 = $vdd_value*(floor(k/16) - 2*floor(k/32))
  let b5 = $vdd_value*(floor(k/32) - 2*floor(k/64))
  alter vd0 dc = $&b0
  alter vd1 dc = $&b1
  alter vd2 dc = $&b2
  alter vd3 dc = $&b3
  alter vd4 dc = $&b4
  alter vd5 dc = $&b5
  alter ven dc = $vdd_value
  op
  let const.ibase_code[const.k] = i(l.xfeed.l1)
  let const.idac_code[const.k] = i(vidac)
  destroy
  setplot const
  let k = k + 1
end

let lsb = (ibase_code[63] - ibase_code[0])/63
let steps = ibase_code[1,63] - ibase_code[0,62]
let dnl = steps/lsb - 1
let dnl_worst_lsb = vecmax(abs(dnl))
let inl = (ibase_code - ibase_code[0])/lsb - vector(64)
let inl_worst_lsb = vecmax(abs(inl))
let full_scale_ma = ibase_code[63]*1e3
let lsb_ua = lsb*1e6
let code0_ua = ibase_code[0]*1e6
let code8_ua = ibase_code[8]*1e6
let code16_ua = ibase_code[16]*1e6
let code32_ua = ibase_code[32]*1e6
let code40_ua = ibase_code[40]*1e6
let code48_ua = ibase_code[48]*1e6
let drive_code0_ma = idac_code[0]*1e3
let drive_code21_ma = idac_code[21]*1e3
let drive_code63_ma = idac_code[63]*1e3
echo "full_scale_ma = $&full_scale_ma"
echo "lsb_ua = $&lsb_ua"
echo "code0_ua = $&code0_ua"
echo "code8_ua = $&code8_ua"
echo "code16_ua = $&code16_ua"
echo "code32_ua = $&code32_ua"
echo "code40_ua = $&code40_ua"
echo "code48_ua = $&code48_ua"
echo "drive_code0_ma = $&drive_code0_ma"
echo "drive_code21_ma = $&drive_code21_ma"
echo "drive_code63_ma = $&drive_code63_ma"
echo "dnl_worst_lsb = $&dnl_worst_lsb"
echo "inl_worst_lsb = $&inl_worst_lsb"

* ---------------------------------------------------------------------------
* Enable on at 100 ns and off at 1100 ns, code 63
* ---------------------------------------------------------------------------
alter vd0 dc = $vdd_value
alter vd1 dc = $vdd_value
alter vd2 dc = $vdd_value
alter vd3 dc = $vdd_value
alter vd4 dc = $vdd_value
alter vd5 dc = $vdd_value
alter ven dc = 0
tran 0.1n 2100n 0 0.5n
let ibase = i(l.xfeed.l1)
meas tran ion_final   avg ibase        from=1000n to=1095n
meas tran on_max      max ibase        from=150.5n to=1095n
meas tran on_min      min ibase        from=150.5n to=1095n
meas tran off_max     max ibase        from=1150.5n to=2100n
meas tran off_min     min ibase        from=1150.5n to=2100n
meas tran ioff_end    avg ibase        from=2000n to=2100n
meas tran idrive_on   avg i(vdrive)    from=1000n to=1095n
meas tran idrive_off  avg i(vdrive)    from=2000n to=2100n
meas tran icore_on    avg i(vdd)       from=1000n to=1095n
meas tran vbase_on    avg v(base_a)    from=1000n to=1095n
let on_error_pct = 100*max(abs(on_max - ion_final), abs(on_min - ion_final))/ion_final
let off_residual_pct = 100*max(abs(off_max), abs(off_min))/ion_final
let off_leak_pct_fs = 100*abs(ioff_end)/ibase_code[63]
let off_leak_na = ioff_end*1e9
let drive_on_ma = -idrive_on*1e3
let drive_off_ua = -idrive_off*1e6
let core_on_ua = -icore_on*1e6
echo "on_error_pct = $&on_error_pct"
echo "off_residual_pct = $&off_residual_pct"
echo "off_leak_pct_fs = $&off_leak_pct_fs"
echo "off_leak_na = $&off_leak_na"
echo "drive_on_ma = $&drive_on_ma"
echo "drive_off_ua = $&drive_off_ua"
echo "core_on_ua = $&core_on_ua"
.endc
