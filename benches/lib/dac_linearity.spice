* ---------------------------------------------------------------------------
* dac_linearity.spice   code sources, bias and measurement of the DAC decks
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
Vdd     vdd       0  {vdd}
Vdrive  vdrive    0  {vdrive}
Iref    0         iref_src  dc 10u
Rref    iref_src  0         10meg                 $ output resistance of the reference
Rpin    iref_src  iref      1k
Cpin    iref      0         1p

* ---------------------------------------------------------------------------
* Code and enable through kit buffers
* ---------------------------------------------------------------------------
* Each bit source follows its own level vb0 to vb5 (0 or 1), which the
* control section alters between operating points.
Vb0     b0       0  dc 0
Vb1     b1       0  dc 0
Vb2     b2       0  dc 0
Vb3     b3       0  dc 0
Vb4     b4       0  dc 0
Vb5     b5       0  dc 0
Bd0     d0_src   0  v = {vdd}*v(b0)
Bd1     d1_src   0  v = {vdd}*v(b1)
Bd2     d2_src   0  v = {vdd}*v(b2)
Bd3     d3_src   0  v = {vdd}*v(b3)
Bd4     d4_src   0  v = {vdd}*v(b4)
Bd5     d5_src   0  v = {vdd}*v(b5)
Ven     en_src   0  dc {vdd}
Vst     st_src   0  dc {vdd}                      $ units in use to the base, as after cal_done
Vrep    rep_src  0  dc 0
XB0     d0       d0_src   vdd  0  sg13g2_buf_2
XB1     d1       d1_src   vdd  0  sg13g2_buf_2
XB2     d2       d2_src   vdd  0  sg13g2_buf_2
XB3     d3       d3_src   vdd  0  sg13g2_buf_2
XB4     d4       d4_src   vdd  0  sg13g2_buf_2
XB5     d5       d5_src   vdd  0  sg13g2_buf_2
XBen    en       en_src   vdd  0  sg13g2_buf_2
XBst    steer    st_src   vdd  0  sg13g2_buf_2
XBrep   rep_en   rep_src  vdd  0  sg13g2_buf_2

* ---------------------------------------------------------------------------
* Bias, replica and comparator sinks off
* ---------------------------------------------------------------------------
Xbias   iref rep_en vbp vbc sink_cmp sink_rep vdd vdrive 0  bias
Rscmp   vdd  sink_cmp  40k
Rsrep   vdd  sink_rep  8k

* ---------------------------------------------------------------------------
* Feed inductor and a shunt base
* ---------------------------------------------------------------------------
* The deck places the DAC between dac_out and the code lines. The base is
* held at 0.9 V, the shunt's base voltage near the knee, because the
* cascoded DAC's output current hardly depends on it.
Xfeed   dac_out base  rf_inductor  l=300p q=15
Vbase   base    0  0.9

.option num_threads=1

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Base current at code 0 and at each single bit
* ---------------------------------------------------------------------------
* The base is held, so the bits' currents add, and seven operating points
* give every code. Point 0 is code 0 and point j is bit j - 1 alone. A point
* left at -1 A was never read.
setplot const
let ibase_point = vector(7)*0 - 1
let j = 0
while j < 7
  let on0 = const.j eq 1
  let on1 = const.j eq 2
  let on2 = const.j eq 3
  let on3 = const.j eq 4
  let on4 = const.j eq 5
  let on5 = const.j eq 6
  alter vb0 dc = $&on0
  alter vb1 dc = $&on1
  alter vb2 dc = $&on2
  alter vb3 dc = $&on3
  alter vb4 dc = $&on4
  alter vb5 dc = $&on5
  op
  let const.ibase_point[const.j] = i(l.xfeed.l1)
  destroy
  setplot const
  let j = j + 1
end

if vecmin(ibase_point) < -0.5
  echo "dac_linearity: an operating point was not read"
  quit 1
end

* every code as code 0 plus the currents of its bits
let ibase_bit = ibase_point[1,6] - ibase_point[0]
let ibase_code = vector(64)
let code = 0
while code < 64
  let total = ibase_point[0]
  let bit = 0
  while bit < 6
    let weight = 2^bit
    let total = total + ibase_bit[bit]*(floor(code/weight) - 2*floor(code/(2*weight)))
    let bit = bit + 1
  end
  let ibase_code[code] = total
  let code = code + 1
end

* ---------------------------------------------------------------------------
* DNL and INL against the average step
* ---------------------------------------------------------------------------
* A DAC that does not rise stops the run here with no figure printed,
* because every figure below would be meaningless.
let lsb = (ibase_code[63] - ibase_code[0])/63
if lsb < 1e-6
  echo "dac_linearity: no valid bit currents, lsb = $&lsb"
  quit 1
end
let steps = ibase_code[1,63] - ibase_code[0,62]
let dnl = steps/lsb - 1
let inl = (ibase_code - ibase_code[0])/lsb - vector(64)
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let full_scale_ma = ibase_code[63]*1e3
let lsb_ua = lsb*1e6
let zero_code_ua = ibase_code[0]*1e6
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "full_scale_ma = $&full_scale_ma"
echo "lsb_ua = $&lsb_ua"
echo "zero_code_ua = $&zero_code_ua"
.endc
