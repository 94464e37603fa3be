Replica benches on the extracted replica
========================================

1. Failure
----------

With the extracted replica (`signoff run signoff/replica.toml`), the
replica bench ran past 15 minutes at ss_cold, where the schematic takes
about 5 s. A copy of the deck that only solved the operating point at code
63 took 100 s. At tt the last operating point, with the replica disabled,
failed after gmin and source stepping (every node NaN).

With the bench moved to KLU, the whole IP still could not take the drawn
replica. One calibration point of the cal bench at tt took 8 to 16 minutes
with the extracted replica, parallel fingers merged, against about
2.5 minutes on the schematic, which CI's CPU budget cannot hold over its
whole-IP calibrations.

2. Cause
--------

Magic extracts every finger as its own device, so the replica has about
1060 devices and 2600 wire capacitors. Each operating point needs dynamic
gmin stepping, and the default sparse solver is slow on a matrix of that
size. With the replica disabled the HBTs carry no current, where their
self-heating leaves the solution undefined, and the extracted netlist did
not converge there.

Every unit of the replica DACs had its own source-to-cascode node (x) and
cascode-to-steering node (c), so no two units were in parallel, and even
with parallel fingers merged each replica DAC kept 252 devices and
252 nodes of its own.

3. Fix
------

The units of each bit of a replica DAC share their x and c nodes, drawn as
one M3 track each in a field under the unit row, with an M2 riser from every
unit of the bit. The schematic keeps one instance per unit, so each unit
keeps its own mismatch draw, and passes the bit's nodes into every unit. All
fingers of a bit are then in parallel, and the merged netlist
(`make build/merged/replica.spice`) holds 24 MOS devices per replica DAC and
149 in the whole replica.

The bench no longer selects KLU, because KLU does not hold for every
simulation and breaks .noise. The disabled operating point and its off
currents stay out of the block bench, because the supply power of the cal
bench after calibration includes the disabled replica.

The table below gives the runs at tt with the extracted and merged replica
against the schematic.

============================================  ==========  ==========
Figure (tt)                                   Schematic   Extracted
============================================  ==========  ==========
Replica Ron at code 32 (ohm)                  3.2272      3.2272
Tracking against the shunt's RF Ron (%)       1.46        1.46
Decision code of the replica bench            20          20
Held code, cal bench                          21          21
Calibration cycles, decision errors           59, 0       59, 0
CPU time of the cal bench, two runs (s)       351         247
============================================  ==========  ==========

The cal bench at tt makes two runs (vref at 100 mV and at 130 mV), so one
calibration point with the drawn replica takes about 2 minutes of CPU, less
than the schematic, whose units stay apart. The replica's own configuration
(`signoff run signoff/replica.toml`) simulates Magic's netlist with every
finger apart and the shared nodes, and its replica bench took 147 s at
four corners on two processes, with no KLU.
