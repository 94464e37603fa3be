* cal: the whole IP calibrates from reset release, with the logic in d_cosim

.include lib/harness.spice
.include ../spice/dicke_switch.spice
.include ../spice/qwave_line.spice
.include ../spice/rf_path.spice
.include ../spice/sar_cal.spice

* Tolerances for the calibration transient. Its currents are microamperes and
* more and its decisions millivolts, so these limits cost nothing in accuracy
* and save about half of its Newton iterations.
.option abstol=1e-10 vntol=1e-5 chgtol=1e-13

Vsel     sel_s     0        0
Rcom     common    0        50
Rta      throw_a   0        50
Rtb      throw_b   0        50

.control
set num_threads=1
save v(vdd) v(vref) v(cal_done) v(cal_fail) v(cal_top) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
save v(xdut.cmp_p) v(xdut.cmp_m) v(xdut.cmp_out) v(vdd_s) v(vdrive_s) vvdd#branch vvdrive#branch
save v(xdut.rcode0_b) v(xdut.rcode1_b) v(xdut.rcode2_b) v(xdut.rcode3_b) v(xdut.rcode4_b) v(xdut.rcode5_b)
tran 1n 6.6u 0 2n

* Clock edge n after the release lies at 350 ns + (n - 1) x 100 ns. The first
* trial is captured at edge 11 and the verify at edge 53.
let half  = v(vdd)[0]/2
let diff  = v(vref) - 2*(v(xdut.cmp_p) - v(xdut.cmp_m))
let pcore = -v(vdd_s)*i(vvdd)
let pdrv  = -v(vdrive_s)*i(vvdrive)
meas tran t_done      when v(cal_done)=$&half rise=1
meas tran done_level  find v(cal_done) at=6.6u
meas tran fail_level  find v(cal_fail) at=6.6u
meas tran top_level   find v(cal_top) at=6.6u
meas tran bit0        find v(code0) at=6.6u
meas tran bit1        find v(code1) at=6.6u
meas tran bit2        find v(code2) at=6.6u
meas tran bit3        find v(code3) at=6.6u
meas tran bit4        find v(code4) at=6.6u
meas tran bit5        find v(code5) at=6.6u
meas tran first_diff  find diff at=1345n
meas tran verify_diff find diff at=5545n
meas tran p_core      avg pcore from=6.4u to=6.6u
meas tran p_drive     avg pdrv from=6.4u to=6.6u

* Every decision must agree with the replica outside the band in which the
* comparator can't decide at the capture: its resolution there plus three
* times its input noise, 0.215 mV + 3 x 46.9 uV at the worst corners of the
* comparator bench. A comparator that never leaves
* its parked fail state ends at code 63 without cal_fail, and only this check
* tells it from a real result. Margin and answer at each capture go to
* captures.txt for the datasheet.
let margin = v(xdut.cmp_p) - v(xdut.cmp_m)
let band   = 0.36m
let decision_errors = 0
echo "time margin_v answer_v band_v" > captures.txt
foreach capture 1.345e-6 2.045e-6 2.745e-6 3.445e-6 4.145e-6 4.845e-6 5.545e-6
  meas tran margin_at find margin at=$capture
  meas tran answer_at find v(xdut.cmp_out) at=$capture
  echo "$capture $&margin_at $&answer_at $&band" >> captures.txt
  let wrong = ((margin_at gt band) and (answer_at lt half)) or ((margin_at lt -band) and (answer_at gt half))
  let decision_errors = decision_errors + wrong
end

let fail     = fail_level gt half
let top      = top_level gt half
let done     = done_level gt half
let code     = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half) + 16*(bit4 gt half) + 32*(bit5 gt half)
let cycles   = ceil((t_done - 320n)/100n)
let power_mw = (p_core + p_drive)*1e3
let first_diff_mv  = first_diff*1e3
let verify_diff_mv = verify_diff*1e3
echo "code = $&code"
echo "cal_fail = $&fail"
echo "cal_top = $&top"
echo "first_diff_mv = $&first_diff_mv"
echo "verify_diff_mv = $&verify_diff_mv"
echo "power_mw = $&power_mw"
echo "decision_errors = $&decision_errors"

* cycles count only for a calibration that ended without cal_fail and with
* every decision right
if done and (fail eq 0) and (decision_errors eq 0)
  echo "cycles = $&cycles"
end

* replica difference and trial code for the datasheet
set wr_singlescale
set wr_vecnames
wrdata calibration_wave.txt v(vdd) diff v(xdut.rcode0_b) v(xdut.rcode1_b) v(xdut.rcode2_b) v(xdut.rcode3_b) v(xdut.rcode4_b) v(xdut.rcode5_b)
.endc
