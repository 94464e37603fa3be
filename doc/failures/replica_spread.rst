Replica spread under mismatch
=============================

1. Failure
----------

With each replica built from one npn13G2 of Nx 2 (N = 15), the replica block
bench (benches/blocks/replica.sp, schematic, tt, eight fixed-seed mismatch
samples) gave a replica Ron at code 32 from 3.13 to 3.79 ohm at the shunt's
scale, a sigma of 0.226 ohm (6.6% of the 3.43 ohm mean). The decision code
of the samples ran from 14 to 63, and tracking against the shunt's RF Ron
from -7.2% to +24.4%.

2. Cause
--------

The kit gives every npn13G2 instance its own area factor with a 10% sigma,
whatever its Nx, and that factor scales the device's resistances. A replica
of one instance keeps the full 10%. Because Ron is flat near the threshold,
one code moves the replica difference by well under a millivolt, so the
spread of Ron turns into a far larger spread of the decision code.

3. Fix
------

Each replica is now six npn13G2 of Nx 1, repeated instances, so N is 5 and
the spread falls as 10% over the root of six. Everything scaled by N follows
it, as the table below lists.

=============================  ==============  ==============
Quantity                       N = 15          N = 5
=============================  ==============  ==============
Replica devices                one of Nx 2     six of Nx 1
I_F / N                        1.96 mA         5.88 mA
Force mirror output            590 um, 39.3:1  1770 um, 118:1
Clamp                          80 um           240 um
Replica DAC unit               scaled widths   one 0.8 um finger
Replica DAC LSB                2.67 uA         8 uA
Replica DAC full scale         168 uA          504 uA
=============================  ==============  ==============

I_F stays vref / 3.4 ohm (29.4 mA at the shunt's scale), and the comparator
input network is unchanged. The twin emitter gets a 100 kOhm rppd return to
vss, so that its operating point is defined at every code.

The same bench and seeds now give the results below (schematic, tt). The
replica DAC is drawn as one instance per unit, so the draws of the samples
differ from those of the old netlist.

=================================  ==================  ==================
Figure                             N = 15              N = 5
=================================  ==================  ==================
Ron at code 32, nominal            not run             3.215 ohm
Ron at code 32, eight samples      3.13 to 3.79 ohm    2.97 to 3.32 ohm
Ron at code 32, sigma              0.226 ohm           0.134 ohm
Decision code, eight samples       14 to 63            11 to 23
Tracking, eight samples            -7.2 to +24.4%      -16.1 to +7.9%
=================================  ==================  ==================

Three sigma of the replica's own Ron is 0.40 ohm, 12.5% of the nominal,
against 12.2% expected from six instances of 10% each. Tracking over the
samples still holds the shunt's own spread (its RF Ron runs from 3.14 to
3.94 ohm over the same samples, with the main DAC's own mismatch), which no
replica removes, so the spread of the replica is bounded by its own row on
the Ron at code 32. The eight samples at ss_hot all reach their operating
points. In the whole IP at tt (cal bench, schematic) the search holds code
20 in 59 cycles with no decision error, and supply power after calibration
is 8.90 mW.

With the replica unit at the main DAC's lengths (source l 0.62 um), every
body on vdrive and the units of a bit on shared x and c nodes, the same bench
and seeds give a Ron at code 32 of 3.227 ohm nominal and 2.98 to 3.34 ohm
over the samples (mean 3.203 ohm, sigma 0.134 ohm), decision codes from 12
to 23 and tracking from -15.8 to +8.4% (schematic, tt).
