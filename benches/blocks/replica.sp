* replica bench: tracking of the shunt, first trial, clamp and off current
* ---------------------------------------------------------------------------
* replica.sp   replica Ron against the shunt's RF Ron
* ---------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---------------------------------------------------------------------------
* Supplies, reference and bias
* ---------------------------------------------------------------------------
* The replica has supplies of its own, so its current can be read apart from
* the bias branches.

Vdd     vdd      0  dc {vdd}
Vdrive  vdrive   0  dc {vdrive}
Vrdd    rep_vdd  0  dc {vdd}
Vrdrv   rep_vdrv 0  dc {vdrive}

Iref    0        iref_src  dc 10u
Rref    iref_src 0         10meg
Rpin    iref_src iref      1k
Vvref   vref_src 0         dc 100m
Rvref   vref_src vref      1k                        $ source resistance of the bench reference

Xbias   iref rep_en vbp vbc sink_cmp sink_rep vdd vdrive 0  bias
Vsrep   isink_rep sink_rep  dc 0                     $ reads the 50 uA sink
Rscmp   vdd      sink_cmp  40k                       $ comparator tail stand-in

* ---------------------------------------------------------------------------
* Code and enable through kit buffers
* ---------------------------------------------------------------------------

Vd0     d0_src   0  dc 0
Vd1     d1_src   0  dc 0
Vd2     d2_src   0  dc 0
Vd3     d3_src   0  dc 0
Vd4     d4_src   0  dc 0
Vd5     d5_src   0  dc {vdd}
Ven     en_src   0  dc {vdd}
XB0     d0       d0_src   vdd  0  sg13g2_buf_1
XB1     d1       d1_src   vdd  0  sg13g2_buf_1
XB2     d2       d2_src   vdd  0  sg13g2_buf_1
XB3     d3       d3_src   vdd  0  sg13g2_buf_1
XB4     d4       d4_src   vdd  0  sg13g2_buf_1
XB5     d5       d5_src   vdd  0  sg13g2_buf_1
XBen    rep_en   en_src   vdd  0  sg13g2_buf_2

* ---------------------------------------------------------------------------
* Replica, loaded by the comparator inputs
* ---------------------------------------------------------------------------

Xdut    d0 d1 d2 d3 d4 d5 rep_en vbp vbc isink_rep vref cmp_p cmp_m rep_vdd rep_vdrv 0  replica
Ccmpp   cmp_p    0  0.3p                             $ comparator input pair
Ccmpm   cmp_m    0  0.3p

* ---------------------------------------------------------------------------
* Shunt at 15 times the replica base current
* ---------------------------------------------------------------------------

Vport1  p1       0     dc 0 ac 1 portnum 1 z0 50
Vport2  p2       0     dc 0 ac 0 portnum 2 z0 50
Cblk1   p1       ea    10p
Cblk2   p2       eb    10p
Lret_a  ea       0     10n
Lret_b  eb       0     10n
Lfa     ba       bfa   300p
Lfb     bb       bfb   300p
Iba     0        bfa   dc 1m
Ibb     0        bfb   dc 0
Cfa     bfa      0     1p
Cfb     bfb      0     1p
Xshunt  ea ba 0 eb bb 0 0  shunt_pair

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
op
let vdd_now = v(vdd)
set vdd_value = $&vdd_now

* first trial at code 32
let cmp_diff_mv = (v(cmp_p) - v(cmp_m))*1000
let i_force_ma = 15*@q.xdut.xqf.qnpn13g2[ie]*1000
let mirror_error_pct = 100*(@q.xdut.xqf.qnpn13g2[ie]/i(vsrep)/(118/3) - 1)
let sink_rep_ua = i(vsrep)*1e6
let idd_cal_ma = -i(vrdd)*1000
let idrive_cal_ma = -i(vrdrv)*1000
print cmp_diff_mv i_force_ma sink_rep_ua mirror_error_pct idd_cal_ma idrive_cal_ma

* Search as the calibration does: keep the largest failing code. Loop state
* is kept in shell variables, because every op opens a new plot.
set fail = 0
set step = 32
repeat 6
  let k = $fail + $step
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
  set trial = $&k
  let half = $step/2
  set step = $&half
  op
  let diff = v(cmp_p) - v(cmp_m)
  if diff < 0
    set fail = $trial
  end
end
let decision = min(63, $fail + 1)
set decision_code = $&decision
echo "decision_code = $decision_code"

* tracking at the last failing code, the decision and two codes above
let below = max(1, $fail)
let above = min(63, $fail + 3)
set code_below = $&below
set code_above = $&above
foreach k $code_below $decision_code $code_above
  let b0 = $vdd_value*($k - 2*floor($k/2))
  let b1 = $vdd_value*(floor($k/2) - 2*floor($k/4))
  let b2 = $vdd_value*(floor($k/4) - 2*floor($k/8))
  let b3 = $vdd_value*(floor($k/8) - 2*floor($k/16))
  let b4 = $vdd_value*(floor($k/16) - 2*floor($k/32))
  let b5 = $vdd_value*(floor($k/32) - 2*floor($k/64))
  alter vd0 dc = $&b0
  alter vd1 dc = $&b1
  alter vd2 dc = $&b2
  alter vd3 dc = $&b3
  alter vd4 dc = $&b4
  alter vd5 dc = $&b5
  op
  let ie_rep = @q.xdut.xqf.qnpn13g2[ie]
  let ib_rep = @q.xdut.xqf.qnpn13g2[ib]
  let ron_rep = (v(xdut.emit_forced) - v(xdut.emit_twin))/ie_rep/15
  let ib_shunt = 15*ib_rep
  let ib_ma = ib_shunt*1000
  set ron_replica = $&ron_rep
  set ib_text = $&ib_ma
  alter iba dc = $&ib_shunt
  sp lin 1 140e9 140e9 0
  let ron_sh = real(50*(1+s_1_1)/(1-s_1_1))
  let trk = 100*($ron_replica/ron_sh - 1)
  echo "code $k: ib_shunt_ma $ib_text ron_replica $ron_replica ron_shunt $&ron_sh tracking_pct $&trk"
  if $k = $code_below
    set tracking_below_pct = $&trk
  end
  if $k = $code_above
    set tracking_above_pct = $&trk
  end
  if $k = $decision_code
    set tracking_pct = $&trk
    set ron_at_decision = $ron_replica
    set ron_shunt = $&ron_sh
  end
end
echo "ron_replica = $ron_at_decision"
echo "ron_shunt = $ron_shunt"
echo "tracking_pct = $tracking_pct"
echo "tracking_below_pct = $tracking_below_pct"
echo "tracking_above_pct = $tracking_above_pct"

* clamp at code 0
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = 0
op
let emit_code0_v = v(xdut.emit_forced)
print emit_code0_v

* disabled after calibration
alter ven dc = 0
op
let idd_off_ua = -i(vrdd)*1e6
let idrive_off_ua = -i(vrdrv)*1e6
print idd_off_ua idrive_off_ua
.endc
.end
