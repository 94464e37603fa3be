Calibration ending in cal_fail at a tt mismatch sample
======================================================

1. Failure
----------

In the CI run of commit 807f40f (`signoff run signoff/dicke_switch.toml`,
extracted core), the cal bench at tt sample 1 ended with cal_done and
cal_fail high and held code 63, with no decision error (no decision against
a replica difference of more than 2 mV). The function bench's static sweep
of the same sample found the lowest passing code at 28 (margin +0.098 mV at
the comparator) and printed a code offset of 35. The other seven samples
held codes 17 to 29 without cal_fail. Code 63 is the largest base current,
so the sample still met every row that it enters: supply power 8.88 mW,
burst isolation 22.79 dB, .sp isolation 23.68 dB.

The cal bench's captures of that run, in order (six search steps, then the
verify), read the replica difference at the comparator and the comparator's
output before the logic's input buffer (1.2 V rail):

==========  ===================  ===============
Capture     Difference (mV)      Output (V)
==========  ===================  ===============
1           0.730                0.402
2           2.290                1.158
3           1.635                1.124
4           1.215                1.074
5           0.985                0.811
6           0.867                0.637
verify      0.860                0.595
==========  ===================  ===============

2. Cause
--------

Near the threshold the replica difference rises by about 0.15 mV a code
(0.098 mV at code 28, 0.896 mV at code 33 in the static sweep), and this
sample's comparator needs about 0.8 mV to pass. At step 6 and at the verify
the same code gave almost the same difference, and the comparator's output
was 0.637 V and 0.595 V, either side of the buffer's threshold near half the
rail. The continuous-time comparator leaves an input band of some tenths of
a millivolt in which its output at the capture is no logic level, so the
verify can reverse the last step's answer, and the logic then flags the part
and holds code 63.

3. Fix
------

A latch after the comparator would not help, because the two-flop
synchroniser already regenerates whatever level the comparator gives at the
capture. The sequencer no longer decides the marginal code twice: it
verifies and holds the last failing code plus a guard of four codes, set
from the comparator's resolution at the capture and its noise, and holds 63
with cal_top where that would pass code 63 (doc/failures/verify_marginal_code.rst).
With the guard the cal bench gave this sample code 36 and no cal_fail
(`signoff sim signoff/dicke_switch.toml cal --corner tt --samples 8`, extracted
core, with the base DAC and replica of that time). The rows
calibration_not_flagged_typical and calibration_code_typical hold cal_fail and
the held code over the eight tt samples.
