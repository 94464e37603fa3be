* rf bench: passive RF network on the shunt pair, ideal base currents
* ---------------------------------------------------------------------------
* rf.sp   passive RF network with ideal base currents
* ---------------------------------------------------------------------------
* The shunt loop l_loop comes from build/layout/shunt_loop.spice, which the
* configuration includes. Side b is on, so throw a is the selected path.

.include ../../spice/qwave_line.spice

.param ion=0.87m lres=33p cblkw=14.1u

* ports and DC blocks
Vp1   p1  0    dc 0 ac 1 portnum 1 z0 50
Vp2   p2  0    dc 0 ac 0 portnum 2 z0 50
Vp3   p3  0    dc 0 ac 0 portnum 3 z0 50
XCc   p1  junc cap_cmim     w={cblkw} l={cblkw}
XCa   p2  na   cap_cmim     w={cblkw} l={cblkw}
XCb   p3  nb   cap_cmim     w={cblkw} l={cblkw}

* lines, resonators, shunt loops, base feeds
XQLa  junc na  0   qwave_line
XQLb  junc nb  0   qwave_line
XLra  na  0    rf_inductor  l={lres}   q=15
XLrb  nb  0    rf_inductor  l={lres}   q=15
XLsa  ca  0    rf_inductor  l={l_loop} q=20
XLsb  cb  0    rf_inductor  l={l_loop} q=20
XLfa  ba  bfa  rf_inductor  l=300p     q=15
XLfb  bb  bfb  rf_inductor  l=300p     q=15

* base currents: side a off, side b on
Iba   0   bfa  dc 0
Ibb   0   bfb  dc {ion}
Cfa   bfa 0    0.5p
Cfb   bfb 0    0.5p
Rfa   bfa 0    100k

Xdut  na ba ca nb bb cb 0 shunt_pair

* typical calibrated current, then a low code
.control
set num_threads=1
foreach ua 870 600
  let ib = $ua*1e-6
  alterparam ion=$&ib
  reset
  op
  sp lin 31 125e9 155e9 0
  let il  = -db(s_2_1)
  let iso = -db(s_3_1)
  let rlc = -db(s_1_1)
  let rlt = -db(s_2_2)
  meas sp il_max  max il
  meas sp iso_min min iso
  meas sp rlc_min min rlc
  meas sp rlt_min min rlt
  echo "il_max_db_$ua = $&il_max"
  echo "iso_min_db_$ua = $&iso_min"
  echo "rl_common_min_db_$ua = $&rlc_min"
  echo "rl_throw_min_db_$ua = $&rlt_min"
end
.endc
