* comparator bench: offset, resolve time, resolution, noise and current
* ---------------------------------------------------------------------------
* comparator.sp   offset, resolve, resolution at the capture, noise
* ---------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcm      = 50m
.param vos      = 0
.param vbal     = 0
.param vod_pass = 1m
.param vod_fail = 1m
.param rsource  = 50k
.param tpark    = 100n

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* The divider network shows each input 50 kOhm. Step 1 holds the new input
* for 400 ns before the park, as a settled decision. Steps 2 and 3 change the
* input at the start of the park, as a calibration step does, after a history
* of the opposite answer. Step 2 lies vod_pass above the trip point and step 3
* vod_fail below it.

* supplies and bias stand-in
Vdd     vdd     0    dc {vdd}
Vbuf    vbuf    0    dc {vdd}
Isink   isink   0    dc 10u

* inputs
Vinm    sm      0    dc {vcm}
Vinp    sp      0    dc {vcm+vbal} ac 1 pwl(0 {vcm-20m}
+                   0.6u {vcm-20m}         0.601u {vcm+vos+1m}
+                   1.6u {vcm+vos+1m}      1.601u {vcm-20m}
+                   2.0u {vcm-20m}         2.001u {vcm+vos+vod_pass}
+                   2.6u {vcm+vos+vod_pass} 2.601u {vcm+20m}
+                   3.0u {vcm+20m}         3.001u {vcm+vos-vod_fail})
Rinp    sp      inp  {rsource}
Rinm    sm      inm  {rsource}

* park and release at 1, 2 and 3 us
Ven     en      0    dc {vdd} pwl(0 {vdd}
+                   1u {vdd}  1.001u 0  {1u+tpark} 0  {1.001u+tpark} {vdd}
+                   2u {vdd}  2.001u 0  {2u+tpark} 0  {2.001u+tpark} {vdd}
+                   3u {vdd}  3.001u 0  {3u+tpark} 0  {3.001u+tpark} {vdd})

* comparator and the logic's input buffer
Xdut    inp inm out en isink vdd 0  comparator
XCwire  out     0    cparasitic  c=5f                 $ top-level route to the buffer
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

* trip point as the logic reads it, through the buffer
let logic_trip = v(sync) - v(vdd)/2
meas dc vtrip_logic when logic_trip=0 cross=1
let logic_vos = vtrip_logic - 50m
set logic_vos = "$&logic_vos"

* three park and release steps, 1 mV beyond the trip point
let offset_v = offset_mv/1000
set offset_v = "$&offset_v"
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

* ---------------------------------------------------------------------------
* Resolution at the capture
* ---------------------------------------------------------------------------
* The logic captures 400 ns after the park is released, through the buffer,
* at half the rail. Each side's least overdrive beyond the logic's trip point
* that decides right there is bisected from a bracket of 0 to 2 mV, step 2
* for a pass after a fail and step 3 for a fail after a pass. A side that
* decides right at 0 has a resolution of 0. A bracket whose 2 mV end decides
* wrong prints no resolution, so a row on it fails.
alterparam vos = $logic_vos
set lo_pass = 0
set hi_pass = 2e-3
set lo_fail = 0
set hi_fail = 2e-3
set bracket = 1
foreach trial 0 1 2 2 2 2 2 2 2 2 2 2 2 2
  if $trial eq 2
    let mid_pass = ($lo_pass + $hi_pass)/2
    let mid_fail = ($lo_fail + $hi_fail)/2
  else
    let mid_pass = $trial*2e-3
    let mid_fail = $trial*2e-3
  end
  set mid_pass = "$&mid_pass"
  set mid_fail = "$&mid_fail"
  alterparam vod_pass = $mid_pass
  alterparam vod_fail = $mid_fail
  reset
  tran 0.5n 3.6u 0 1n
  let enable = v(en) - v(vdd)/2
  let capture_level = v(vdd)[0]/2
  meas tran t_open2 when enable=0 rise=2
  meas tran t_open3 when enable=0 rise=3
  let t_capture2 = t_open2 + 400n
  let t_capture3 = t_open3 + 400n
  meas tran pass_read find v(sync) at=$&t_capture2
  meas tran fail_read find v(sync) at=$&t_capture3
  let pass_right = pass_read gt capture_level
  let fail_right = fail_read lt capture_level
  if $trial eq 0
    if pass_right
      set hi_pass = 0
    end
    if fail_right
      set hi_fail = 0
    end
  end
  if $trial eq 1
    if (pass_right eq 0) or (fail_right eq 0)
      set bracket = 0
    end
  end
  if $trial eq 2
    if pass_right
      set hi_pass = $mid_pass
    else
      set lo_pass = $mid_pass
    end
    if fail_right
      set hi_fail = $mid_fail
    else
      set lo_fail = $mid_fail
    end
  end
end

if $bracket eq 1
  let resolution_pass_mv = $hi_pass*1000
  let resolution_fail_mv = $hi_fail*1000
  let resolution_mv = max(resolution_pass_mv, resolution_fail_mv)
  echo "resolution_pass_mv = $&resolution_pass_mv"
  echo "resolution_fail_mv = $&resolution_fail_mv"
  echo "resolution_mv = $&resolution_mv"
else
  echo "resolution: a 2 mV overdrive decides wrong at the capture"
end

* ---------------------------------------------------------------------------
* Gain and input-referred noise
* ---------------------------------------------------------------------------
* Balanced at its own trip point, with the 50 kOhm source resistances. ngspice
* has no transient noise, so the noise at the capture is estimated as the
* output noise over 10 kHz to 1 GHz divided by the DC gain. Below 10 kHz the
* noise moves less than a tenth of its period over one calibration (6 us),
* which the search sees as offset.
alterparam vbal = $offset_v
reset
ac dec 20 1k 1g
let gain = vm(out)/vm(sp)
meas ac gain_dc find gain at=1k
let gain_db = db(gain)
let gain_pole_db = db(gain_dc) - 3
meas ac pole_hz when gain_db=$&gain_pole_db fall=1
let pole_khz = pole_hz/1000
echo "gain_dc = $&gain_dc"
echo "pole_khz = $&pole_khz"
set gain_dc = "$&gain_dc"

noise v(out) Vinp dec 20 10k 1g
let noise_uv = onoise_total/$gain_dc*1e6
echo "noise_uv = $&noise_uv"
.endc
.end
