DAC simulation time of the extracted block
==========================================

1. Failure
----------

Magic extracts every finger of base_dac as its own device (1,466 devices).
With its own source node and cascode node in every unit, the array still
held 252 devices after scripts/merge_extracted.py merged parallel fingers,
and the calibration transient of the whole IP at tt, with two main DACs and
the replica's two DACs from the merged extracted netlists, took 3.6 minutes
(`signoff sim` of the cal bench, both calibration points), against 1.1
minutes for the earlier schematic, whose bits were single weighted devices.

2. Cause
--------

Fingers only merge when all their terminals are shared. Each of the 63 units
had its own source-to-cascode node (x) and cascode-to-steering node (c), so
every unit stayed four separate devices.

3. Fix
------

The units of bit k share one x net and one c net. Each unit's x bar and c bar
drop through Via1 and Via2 to a Metal3 track of its bit, which runs over the
bit's units only: the six x tracks lie over the cascode row and the six c
tracks over the base row, above the steering gate tracks. The interleaving,
the common centroid and the dummies are unchanged, and the schematic passes
x and c into each dac_unit as ports. build/merged/base_dac.spice then holds
120 devices: four for each bit, two for the shorted dummies, and 94 for the
level shifters, the cascode gate switch and the pull-down.

The first drawing gave the cascode row 3.0 um and the base row 3.1 um more
height, and KLayout's DRC then reported 67 LU.a errors, because the dump row
was more than 20 um from the well taps above the array. The tracks now also
use the free Metal3 under the next row up, and the array grows by 3.2 um
only, which passes DRC.

With the shared nodes, all three drawn blocks simulated from their merged
extractions and the calibration tolerances of the note on CI time, the cal
bench at tt took 1 min 55 s of CPU for its two calibration points (code 21
and code 6 with vref at 130 mV, 59 cycles, no decision error).
