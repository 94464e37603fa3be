Burst transient stopped at its first step
=========================================

1. Failure
----------

In the first whole CI run (schematic), the function bench failed at ss_cold and at
sample 7 of tt. Both burst transients of those runs stopped at their first
time point with "Timestep too small" on the on shunt (q.xdut.xsh.xqb1 with
throw_a selected, q.xdut.xsh.xqa1 with throw_b selected). Every other run of
that bench finished.

2. Cause
--------

ngspice starts a transient with a step of a tenth of the print step, 18 fs
for a print step of 0.18 ps. At that step the quasi-saturation charge of the
on shunt (see the note on the saturated shunt's on-resistance in transient
analysis) does not converge in some operating points. Turning off the
shunts' self-heating did not help. A copy of the failing deck with a print
step of 1 ps and the same 0.18 ps maximum step ran through.

3. Fix
------

The burst runs use a print step of 1 ps with a maximum step of 0.18 ps, and
write the simulator's own time points. The measurement code resamples them
to an even 0.18 ps grid by linear interpolation before it fits the tone, and
fails if any step is longer than the grid.
