* replica bench: tracking of the DAC-driven shunt, fixed-code Ron and clamp
* ---------------------------------------------------------------------------
* replica.sp   replica Ron against the shunt's RF Ron
* ---------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Where these blocks are cells of the configuration, its own copies come
* first and these are ignored. The replica's own configuration lists the
* replica alone.
.include ../../spice/level_shifter.spice
.include ../../spice/bias.spice
.include ../../spice/base_dac.spice
.include ../../spice/shunt_pair.spice

* ---------------------------------------------------------------------------
* Supplies, reference and bias
* ---------------------------------------------------------------------------
* The replica has supplies of its own, so its current can be read apart from
* the bias branches and the main DAC.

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
* Code and enables through kit buffers
* ---------------------------------------------------------------------------
* One set of code lines drives the replica DACs and the main DAC, as the
* held code drives the main DACs after calibration.

Vd0     d0_src   0  dc 0
Vd1     d1_src   0  dc 0
Vd2     d2_src   0  dc 0
Vd3     d3_src   0  dc 0
Vd4     d4_src   0  dc 0
Vd5     d5_src   0  dc {vdd}
Ven     en_src   0  dc {vdd}
Vdacen  dacen_src 0 dc {vdd}
XB0     d0       d0_src   vdd  0  sg13g2_buf_2
XB1     d1       d1_src   vdd  0  sg13g2_buf_2
XB2     d2       d2_src   vdd  0  sg13g2_buf_2
XB3     d3       d3_src   vdd  0  sg13g2_buf_2
XB4     d4       d4_src   vdd  0  sg13g2_buf_2
XB5     d5       d5_src   vdd  0  sg13g2_buf_2
XBen    rep_en   en_src   vdd  0  sg13g2_buf_2
XBdac   dac_en   dacen_src vdd 0  sg13g2_buf_2

* ---------------------------------------------------------------------------
* Replica, loaded by the comparator inputs
* ---------------------------------------------------------------------------

Xdut    d0 d1 d2 d3 d4 d5 rep_en vbp vbc isink_rep vref cmp_p cmp_m rep_vdd rep_vdrv 0  replica
Ccmpp   cmp_p    0  0.3p                             $ comparator input pair
Ccmpm   cmp_m    0  0.3p

* ---------------------------------------------------------------------------
* Shunt driven by a main DAC at the same code
* ---------------------------------------------------------------------------

Xdac    dac_out d0 d1 d2 d3 d4 d5 dac_en vbp vbc vdd vdrive 0  base_dac
Vib     dac_out  line_a  dc 0                        $ reads the shunt's base current
Xfeed   line_a   ba    rf_inductor  l=300p q=15
Rbb     bb       0     1k                            $ the other side stays off

Vport1  p1       0     dc 0 ac 1 portnum 1 z0 50
Vport2  p2       0     dc 0 ac 0 portnum 2 z0 50
Cblk1   p1       ea    10p
Cblk2   p2       eb    10p
Lret_a  ea       0     10n
Lret_b  eb       0     10n
Xshunt  ea ba 0 eb bb 0 0  shunt_pair

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* The forced emitter current is read at the replica's own vdd, less the
* mirror's sink and the divider, so that no probe depends on device names.
* The clamp's leakage, about 1 uA of 5.9 mA, is left in. N is 5.

.control
set num_threads=1

* first trial at code 32
op
let vdd_now = v(vdd)
set vdd_value = $&vdd_now
let ie_forced = -i(vrdd) - i(vsrep) - v(xdut.emit_forced)/200e3
let cmp_diff_mv = (v(cmp_p) - v(cmp_m))*1000
let i_force_ma = 5*ie_forced*1000
let sink_rep_ua = i(vsrep)*1e6
let mirror_error_pct = 100*(ie_forced/i(vsrep)/118 - 1)
let idd_cal_ma = -i(vrdd)*1000
let idrive_cal_ma = -i(vrdrv)*1000
let ron_fixed_ohm = (v(xdut.emit_forced) - v(xdut.emit_twin))/ie_forced/5
print cmp_diff_mv i_force_ma sink_rep_ua mirror_error_pct idd_cal_ma idrive_cal_ma ron_fixed_ohm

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

* tracking at the decision code, shunt from the main DAC
let k = $decision_code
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
op
let ie_forced = -i(vrdd) - i(vsrep) - v(xdut.emit_forced)/200e3
let ron_rep = (v(xdut.emit_forced) - v(xdut.emit_twin))/ie_forced/5
let ib_ma = i(vib)*1000
set ron_replica = $&ron_rep
set ib_shunt_ma = $&ib_ma
sp lin 1 140e9 140e9 0
let ron_sh = real(50*(1+s_1_1)/(1-s_1_1))
let trk = 100*($ron_replica/ron_sh - 1)
echo "ib_shunt_ma = $ib_shunt_ma"
echo "ron_replica = $ron_replica"
echo "ron_shunt = $&ron_sh"
echo "tracking_pct = $&trk"

* Clamp at code 0. The main DAC is disabled first, so that its pull-down
* holds the shunt base, which would otherwise float with no current.
alter vdacen dc = 0
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = 0
op
let emit_code0_v = v(xdut.emit_forced)
print emit_code0_v
.endc
.end
