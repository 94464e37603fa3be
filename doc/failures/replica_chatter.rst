Calibration transient stalled by the replica
============================================

1. Failure
----------

The cal, state, sparam and function benches at tt did not finish within
their 30 minute time-out (`signoff sim`, schematic). A cut-down copy of the
cal deck simulated the first 370 ns in 4 s and the first 460 ns in 35 s, and
stalled from there.

2. Cause
--------

The stall began when the logic enabled the replica. With gear integration at
reltol 1e-4, the replica bases, emitters, DAC cascode nodes and level shifter
outputs moved together in a chatter of about 30 mV at the base, with
femtosecond steps on each falling edge. Copies of the deck isolated the
cause. Without the two replica HBTs the transient ran normally, and neither a
200 fF capacitor on each replica emitter nor turning off HBT self-heating
changed it. Trapezoidal integration, or gear at reltol 1e-3, removed it. The
replica block bench, started from its operating point or with its enable
stepped, did not chatter at reltol 1e-4.

3. Fix
------

The configuration runs every simulation with gear integration at reltol
1e-3. The chatter is taken to be numerical, because it moved with the
integration settings alone and its falling edges took femtoseconds.
