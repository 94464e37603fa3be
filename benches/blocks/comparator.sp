* comparator bench: offset, resolve time and supply current
* ---------------------------------------------------------------------------
* comparator.sp   offset, resolve after the park release, current
* ---------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcm     = 50m
.param vos     = 0
.param rsource = 50k
.param tpark   = 100n

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* The divider network shows each input 50 kOhm. Step 1 holds the new input
* for 400 ns before the park, as a settled decision. Steps 2 and 3 change the
* input at the start of the park, as a calibration step does, after a history
* of the opposite answer.

* supplies and bias stand-in
Vdd     vdd     0    dc {vdd}
Vbuf    vbuf    0    dc {vdd}
Isink   isink   0    dc 10u

* inputs
Vinm    sm      0    dc {vcm}
Vinp    sp      0    dc {vcm} pwl(0 {vcm-20m}
+                   0.6u {vcm-20m}    0.601u {vcm+vos+1m}
+                   1.6u {vcm+vos+1m} 1.601u {vcm-20m}
+                   2.0u {vcm-20m}    2.001u {vcm+vos+1m}
+                   2.6u {vcm+vos+1m} 2.601u {vcm+20m}
+                   3.0u {vcm+20m}    3.001u {vcm+vos-1m})
Rinp    sp      inp  {rsource}
Rinm    sm      inm  {rsource}

* park and release at 1, 2 and 3 us
Ven     en      0    dc {vdd} pwl(0 {vdd}
+                   1u {vdd}  1.001u 0  {1u+tpark} 0  {1.001u+tpark} {vdd}
+                   2u {vdd}  2.001u 0  {2u+tpark} 0  {2.001u+tpark} {vdd}
+                   3u {vdd}  3.001u 0  {3u+tpark} 0  {3.001u+tpark} {vdd})

* comparator and its synchroniser buffer
Xdut    inp inm out en isink vdd 0  comparator
Xbuf    sync out vbuf 0  sg13g2_buf_1
Csync   sync    0    5f

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1

* offset from a slow sweep, enabled
dc Vinp 40m 60m 10u
let trip = v(out) - v(vdd)/2
meas dc vtrip when trip=0 cross=1
let offset_mv = (vtrip - 50m)*1000
print offset_mv

* three park and release steps, 1 mV beyond the trip point
let offset_v = offset_mv/1000
alterparam vos = $&offset_v
reset
tran 0.5n 4u 0 1n
let trip = v(out) - v(vdd)/2
let enable = v(en) - v(vdd)/2
meas tran t_release1 when enable=0 rise=1
meas tran t_resolve1 when trip=0 rise=1 from=1.05u
meas tran t_release2 when enable=0 rise=2
meas tran t_resolve2 when trip=0 rise=1 from=2.05u
let resolve_ns = (t_resolve1 - t_release1)*1e9
let resolve_step_ns = (t_resolve2 - t_release2)*1e9
print resolve_ns resolve_step_ns

* step 3 must read fail throughout
meas tran fail_peak_v max v(out) from=3.11u to=4u
meas tran idd avg i(Vdd) from=0.5u to=0.6u
let idd_ua = -idd*1e6
print fail_peak_v idd_ua
.endc
.end
