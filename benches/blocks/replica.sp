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

.include ../lib/replica_fixture.spice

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
