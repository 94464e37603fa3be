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

I_F is now vref / 3.4 ohm (29.4 mA at the shunt's scale, 1.96 mA in the
forced replica). Isolation of 20 dB at ss_hot needs a Ron of about 4.6 ohm
in the sparam bench, and 3.4 ohm with all three errors at their limits is
4.05 ohm, which leaves room for the drift of a part calibrated cold. A first
step to 3.6 ohm was taken further to 3.4 ohm because the function bench reads
the on shunt high in transient analysis (see the note on the saturated
shunt's on-resistance in transient analysis). At tt the replica block bench
now decides at code 20, where the shunt's RF Ron is 3.34 ohm and the replica
reads 1.6% above it. At ss_hot no code passes, and code 63 is held without
cal_fail. The drift bench calibrates at -20 C with vref 3% high and
measures isolation at 85 C with the code held.
