* state: calibration, then sel toggled both ways; base currents in the feeds

.include lib/harness.spice
.include ../spice/dicke_switch.spice
.include ../spice/qwave_line.spice
.include ../spice/rf_path.spice
.include ../spice/sar_cal.spice

* At the default abstol and vntol the steps collapse at every clock edge, and
* ngspice's VBIC defect in a saturated npn13G2 (tests/cases) then shows as
* base-current spikes whose size follows the step. These limits keep the
* steps, while the currents measured are hundreds of microamperes.
.option abstol=1e-10 vntol=1e-5

Vsel     sel_s     0        pwl(0 0 6.8u 0 6.801u {vdd} 7.4u {vdd} 7.401u 0)
Rcom     common    0        50
Rta      throw_a   0        50
Rtb      throw_b   0        50

.control
set num_threads=1
save v(vdd) v(cal_done) l.xdut.xlfa.l1#branch l.xdut.xlfb.l1#branch
save v(sel)
tran 1n 8u 0 2n

* feed currents and select for the datasheet
set wr_singlescale
set wr_vecnames
wrdata state_wave.txt v(vdd) v(sel) l.xdut.xlfa.l1#branch l.xdut.xlfb.l1#branch

* Base current flows from the DAC's line into the base, against the sense of
* the feed inductor's branch current.
let half = v(vdd)[0]/2
let ia   = -i(l.xdut.xlfa.l1)
let ib   = -i(l.xdut.xlfb.l1)
meas tran t_done when v(cal_done)=$&half rise=1
let from0 = t_done + 50n

* first turn-on at cal_done, side b, with no partner turning off
meas tran b0_final find ib at=6.79u
meas tran b0_max   max  ib from=$&from0 to=6.79u
meas tran b0_min   min  ib from=$&from0 to=6.79u

* sel high at 6.8 us: a on, b off
meas tran a1_final find ia at=7.39u
meas tran a1_max   max  ia from=6.85u to=7.39u
meas tran a1_min   min  ia from=6.85u to=7.39u
meas tran b1_max   max  ib from=6.85u to=7.39u
meas tran b1_min   min  ib from=6.85u to=7.39u

* sel low at 7.4 us: b on, a off
meas tran b2_final find ib at=7.99u
meas tran b2_max   max  ib from=7.45u to=7.99u
meas tran b2_min   min  ib from=7.45u to=7.99u
meas tran a2_max   max  ia from=7.45u to=7.99u
meas tran a2_min   min  ia from=7.45u to=7.99u

let on0  = 100*max(b0_max - b0_final, b0_final - b0_min)/b0_final
let on1  = 100*max(a1_max - a1_final, a1_final - a1_min)/a1_final
let on2  = 100*max(b2_max - b2_final, b2_final - b2_min)/b2_final
let off1 = 100*max(b1_max, -b1_min)/b0_final
let off2 = 100*max(a2_max, -a2_min)/a1_final
let on_error_pct     = max(on0, max(on1, on2))
let off_residual_pct = max(off1, off2)
let on_current_ua    = b2_final*1e6
echo "first_on_error_pct = $&on0"
echo "on_current_ua = $&on_current_ua"
echo "on_error_pct = $&on_error_pct"
echo "off_residual_pct = $&off_residual_pct"
.endc
