* replica force bench: forced current at code 32
* ---------------------------------------------------------------------------
* replica_force.sp   forced current of the drawn replica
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
* Measurement
* ---------------------------------------------------------------------------
* The forced emitter current is read at the replica's own vdd, less the
* mirror's sink and the divider, so that no probe depends on device names.
* The clamp's leakage, about 1 uA of 5.9 mA, is left in. N is 5.

.control
set num_threads=1

* first trial at code 32
op
let ie_forced = -i(vrdd) - i(vsrep) - v(xdut.emit_forced)/200e3
let cmp_diff_mv = (v(cmp_p) - v(cmp_m))*1000
let i_force_ma = 5*ie_forced*1000
let sink_rep_ua = i(vsrep)*1e6
let mirror_error_pct = 100*(ie_forced/i(vsrep)/118 - 1)
let idd_cal_ma = -i(vrdd)*1000
let idrive_cal_ma = -i(vrdrv)*1000
let ron_fixed_ohm = (v(xdut.emit_forced) - v(xdut.emit_twin))/ie_forced/5
print cmp_diff_mv i_force_ma sink_rep_ua mirror_error_pct idd_cal_ma idrive_cal_ma ron_fixed_ohm
.endc
.end
