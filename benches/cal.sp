* cal: the whole IP calibrates from reset release, with the logic in d_cosim

.include lib/harness.spice
.include ../spice/dicke_switch.spice
.include ../spice/qwave_line.spice
.include ../spice/sar_cal.spice

Vsel     sel_s     0        0
Rcom     common    0        50
Rta      throw_a   0        50
Rtb      throw_b   0        50

.control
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

let fail     = fail_level > half
let done     = done_level > half
let code     = (bit0 > half) + 2*(bit1 > half) + 4*(bit2 > half) + 8*(bit3 > half) + 16*(bit4 > half) + 32*(bit5 > half)
let cycles   = ceil((t_done - 320n)/100n)
let power_mw = (p_core + p_drive)*1e3
let first_diff_mv  = first_diff*1e3
let verify_diff_mv = verify_diff*1e3
echo "code = $&code"
echo "cal_fail = $&fail"
echo "first_diff_mv = $&first_diff_mv"
echo "verify_diff_mv = $&verify_diff_mv"
echo "power_mw = $&power_mw"

* cycles count only for a calibration that ended without cal_fail
if done & (fail = 0)
  echo "cycles = $&cycles"
end
.endc
