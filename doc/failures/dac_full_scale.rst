DAC full scale after the finger split
=====================================

1. Failure
----------

With every unit device split into five fingers of 0.8 um (source at
l 0.6 um, as before the split), the base_dac block bench
(benches/blocks/base_dac.sp, schematic) gave a full scale of 2.596 mA at tt
and 2.567 mA at ss_cold, against 2.466 mA at tt with the earlier 2 um
fingers. In the dac_linearity bench with the eight fixed-seed mismatch
samples at tt (schematic), full scale ranged from 2.552 to 2.667 mA, so
samples broke the architecture's bound of 2.6 mA.

2. Cause
--------

vbp is set by the diode of the bias block, which is drawn in 2 um fingers.
The narrow fingers of the DAC unit carry about 5% more current than the same
total width in 2 um fingers at the same gate voltage, so the mirror ratio
rose by that much.

3. Fix
------

The unit source length is 0.62 um (W/L 4/0.62 in five fingers). The bench
then gives 2.493 mA at tt (LSB 39.57 uA), and the dac_linearity bench gives
2.442 to 2.563 mA over the eight samples at tt (schematic). A diode of the
bias block drawn in the same 0.8 um fingers would make the ratio follow the
process without the trim.
