Held code and power over the tt mismatch samples
================================================

1. Failure
----------

In the CI runs of commits bd87af6 and 22c20f1 on a clean clone (the same
figures in both), two project rows over the
eight tt mismatch samples were missed, on the extracted core. The table
below gives the calibration of each sample from the cal and function
benches of that run (held code, supply power after calibration, and the
lowest code that passes in the function bench's static walk of the replica
margin).

==========  =========  =================  ==============  ===========
Part        Held code  Supply power (mW)  Lowest passing  Code offset
==========  =========  =================  ==============  ===========
nominal     24         3.81               19              5
sample 1    21         3.41               17              4
sample 2    21         3.46               19              2
sample 3    24         3.85               19              5
sample 4    20         3.29               18              2
sample 5    24         3.85               20              4
sample 6    22         3.53               17              5
sample 7    40         5.76               33              7
sample 8    41         6.06               38              3
==========  =========  =================  ==============  ===========

supply_power_calibrated (at most 6 mW) is missed at sample 8 and
calibration_code_typical (at most 6 codes) at sample 7. No sample ended with
cal_fail.

2. Cause
--------

Sample 8 is calibrated as designed. Its replica first passes at code 38,
the search ends with code 37 failing, and the guard of four codes holds 41.
At 40 uA a code on a 3.3 V rail the DAC then draws 5.4 mW, and the vbp and
vbc branches of the bias about 0.65 mW more. The replica's own spread
(replica_spread row) and the guard together set this power.

At sample 7 the fourth step tried code 36 with a margin of +0.42 mV at the
comparator inputs, and the comparator's output at the capture was 0.552 V,
under half the rail, so the step read fail. The comparator bench gives this
sample an input-referred offset of 0.23 mV, and a pass needs about 0.17 mV
above the trip point at tt, so the sample needed about 0.40 mV. The
function bench's walk finds the lowest passing code from the margin at the
comparator inputs, which leaves the comparator's own offset out, while the
offset (1.67 mV at three sigma, comparator_offset row) is worth several
codes at 0.15 to 0.27 mV a code. The cal bench counted this step as one
decision error at sample 7; its decision-error row is judged at the corners
only.

3. Attempts
-----------

1. The CI run above, with the guard of four codes, the vbc and vbp branches
   at 100 uA each, and the walk on the input margin.
2. The vbc branch cut to 60 uA, its sink, diode and top device scaled by
   0.6 (`signoff sim signoff/dicke_switch.toml bias --corner tt --samples 0`,
   schematic bias). It saves 40 uA from vdrive, 0.13 mW, which would bring
   sample 8 to about 5.93 mW, but vbc's time constant grew from 24.5 to
   40.1 ns and its step from 22.5 to 37.3 mV, against the 30 ns that the
   switching budget gives it. It was not kept.

4. Fix
------

Not made yet. For the power row, the candidates are a vbp branch that
follows the held code's need and a guard set at each corner from the step
per code there (the step at tt is 0.18 to 0.27 mV, so three codes would
hold the same margin). For the code row, the static walk can read the
comparator's answer at each code as well as the margin, so that the held
code is judged against the lowest code that the part's own comparator
passes. Both rows stay on signoff/pending until then.
