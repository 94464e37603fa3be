* replica wiring bench: threshold error of the drawn force and sense paths
* ---------------------------------------------------------------------------
* replica_wiring.sp   replica difference with the wiring and without it
* ---------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Where these blocks are cells of the configuration, its own copies come
* first and these are ignored.
.include ../../spice/level_shifter.spice
.include ../../spice/bias.spice
.include ../../spice/base_dac.spice
.include ../../spice/shunt_pair.spice

.include ../lib/replica_fixture.spice

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* The comparator decides on cmp_p - cmp_m, so the replica difference that it
* compares with vref is 2 (cmp_m - cmp_p) + vref, read at the replica's own
* pins. The wiring elements of the extracted replica (scripts/replica_wiring.py)
* are then set to 1 uohm, and the same code is run again. The forced emitter
* current is read at the replica's own vdd, as in the replica bench.

.control
set num_threads=1

* code 32 with the wiring
op
let diff_with = 2*(v(cmp_m) - v(cmp_p)) + v(vref)
let force_with = -i(vrdd) - i(vsrep)
set diff_with_v = $&diff_with
set force_with_a = $&force_with

* iref 5% high, for the threshold's share of iref's tolerance
alter iref dc = 10.5u
op
let force_iref = -i(vrdd) - i(vsrep)
set force_iref_a = $&force_iref
alter iref dc = 10u

* the same code without the wiring
alter r.xdut.rwire_feed = 1e-6
alter r.xdut.rwire_shared = 1e-6
alter r.xdut.rwire_sense = 1e-6
alter r.xdut.rwire_twin = 1e-6
alter r.xdut.rwire_rail_forced = 1e-6
alter r.xdut.rwire_rail = 1e-6
alter r.xdut.rwire_return = 1e-6
op
let diff_without = 2*(v(cmp_m) - v(cmp_p)) + v(vref)
let force_without = -i(vrdd) - i(vsrep)

let diff_with_mv = $diff_with_v*1000
let diff_without_mv = diff_without*1000
let wiring_error_pct = 100*($diff_with_v/diff_without - 1)
let i_force_with_ma = 5*$force_with_a*1000
let i_force_without_ma = 5*force_without*1000
let i_force_wiring_pct = 100*($force_with_a/force_without - 1)
let iref_gain = ($force_iref_a/$force_with_a - 1)/0.05
print diff_with_mv diff_without_mv wiring_error_pct i_force_with_ma i_force_without_ma i_force_wiring_pct iref_gain
.endc
.end
