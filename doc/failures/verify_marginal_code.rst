Verify deciding the marginal code twice
=======================================

1. Failure
----------

The sequencer verified the code after the last failing code F of the search,
which the search had already decided. The logic bench's noisy-comparator
case (`make -s logic`, RTL in Icarus, 1,000 healthy parts with thresholds
spread over codes 0 to 63, a step of 0.15 mV a code) flagged parts with
cal_fail and code 63 as the table below gives, for a verify at F + 1 (the
sequencer before this change) and at the guards tried after it, each from a
copy of the RTL and the bench with that guard. The comparator's figures in
the model are those of its block bench (section 2).

=====================  ==============  =================  ===================
Verified code          46.9 uV rms     93.8 uV rms        46.9 uV, symmetric
=====================  ==============  =================  ===================
F + 1                  33.4%           35.6%              39.7%
F + 2                  9.6%            11.8%              24.0%
F + 3                  0.4%            2.6%               11.9%
F + 4                  0.0%            0.1%               1.5%
=====================  ==============  =================  ===================

The symmetric column takes the pass side's band on the fail side too, which
no corner of the comparator bench shows.

2. Cause
--------

The comparator is continuous-time, and 400 ns after the park is released its
output has not settled. The comparator bench
(`signoff sim signoff/dicke_switch.toml comparator --corner X --samples 0`,
schematic) reads the decision through the logic's input buffer at half the
rail. A pass needs 0.167 mV above the DC trip point at tt, 0.162 mV at
ss_cold, 0.215 mV at ss_hot and 0.187 mV at ff_hot, while a fail is right at
the trip point at every corner. The noise, estimated from .noise as the output
noise over 10 kHz to 1 GHz divided by the DC gain, is 42.6, 38.9, 46.2 and
46.9 uV rms at the same corners. The search ends within one code of the
threshold, so the verify of F + 1 met a margin of one step (0.15 to 0.26 mV)
or less, inside the band in which an answer can go either way.

3. Fix
------

The sequencer verifies and holds F + GUARD. A pass at the capture is sure
once the margin exceeds 0.215 + 3 x 0.0469 = 0.356 mV, which is 2.37 steps
of 0.15 mV, and F lies up to one step below the threshold, so GUARD is
1 + 3 = 4. Where F + 4 would pass code 63, or no code passed, code 63 is held
with no verify and cal_top is set with cal_done. cal_fail now comes only from
a failed verify at F + 4. In the noisy case the held code lies up to
6.04 codes above the threshold (7.79 at twice the noise), and no part held a
code below its threshold.

The guard raises the held code by three codes against a verify of F + 1, so
the calibration_code row (held code less the lowest passing code, within 5)
moves by three at each corner at which a code passes.
