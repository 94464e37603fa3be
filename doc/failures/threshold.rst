Decision threshold of 4.0 ohm
=============================

1. Failure
----------

With I_F at vref / 4.0 ohm, the replica block bench (benches/blocks/replica.sp,
schematic) decided at code 6 at tt, where the shunt's RF on-resistance is
3.87 ohm. At ss_hot the shunt bench (benches/blocks/shunt.sp) gives 5.04 ohm
at 0.3 mA and 4.27 ohm at 0.87 mA of base current, and the RF bench gave
19.6 dB isolation at 0.3 mA. A part that stops at a Ron of 4.0 ohm with the
permitted errors of vref (3%), comparator offset (5%) and tracking (10%)
reaches 4.76 ohm, and more after it warms from the temperature at which it
was calibrated. That leaves no margin to the 20 dB isolation row.

2. Cause
--------

The threshold was set from the on-resistance at the ss_hot floor alone. It
held no term for the calibration errors or for the drift of the part of Ron
that depends on base current, which grows with temperature at a fixed code.

3. Fix
------

I_F is now vref / 3.6 ohm (27.8 mA at the shunt's scale, 1.85 mA in the
forced replica). Isolation of 20 dB at ss_hot needs a Ron of about 4.6 ohm,
and 3.6 ohm with all three errors at their limits is 4.28 ohm. At ss_hot no
code then passes, and code 63 is held without cal_fail (3.85 ohm). The
drift bench calibrates at -20 C with vref 3% high and measures isolation at
85 C with the code held.
