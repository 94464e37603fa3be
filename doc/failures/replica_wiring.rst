Replica wiring in the sense path
================================

1. Failure
----------

In the drawn replica of commit b607c87 the comparator's divider tapped the
forced emitter net at the resistor band, on the 0.6 um Metal4 column that
carries the force current from the mirror down to the HBTs. The force
current therefore flowed through about 25.7 um of that column and its
single Via3 between the tap and the devices, and the capacitance-only
extraction simulated none of it. The same path carried 5.88 mA through
0.6 um of Metal4 and through single vias, and the collector rail left the
HBT row through one Via1.

scripts/replica_wiring.py, run on the GDS of that layout
(`$PYTHON_EXE scripts/replica_wiring.py extract`), gives the resistances in
the table below. The shared stretch of 16.0 ohm puts 94 mV of wiring drop
into a replica difference of about 95 mV at tt.

.. list-table::
   :header-rows: 1

   * - Element (ohm)
     - 27 C
     - 85 C
   * - Mirror drains to the tap (Rwire_feed)
     - 22.75
     - 27.37
   * - Tap to the forced emitters, shared (Rwire_shared)
     - 16.01
     - 19.26
   * - Collector rail to the vss pin (Rwire_rail)
     - 25.25
     - 30.38
   * - Forced collectors above the twins (Rwire_rail_forced)
     - 0.095
     - 0.115
   * - Divider return to the vss pin (Rwire_return)
     - 52.37
     - 63.00

The divider's low end returned on the vss column that also carries the
replica DACs' dump current, so that drop entered the threshold as well.

2. Cause
--------

Every net shared between the replica's bands was one 0.6 um column with one
Via3 at each band, whatever its current, and the divider took its nets from
whichever band it sat in.

3. Fix
------

Each forced emitter is sensed on its own Metal1, under the PCell's Via1, by
a stub to a riser of its own. The six risers meet on a 1 um sense track
with a column of its own to XRm1, so the comparator reads the mean of the
six emitters through lines that carry no force current. The force current
reaches the middle of the emitter track on a 4 um Metal4 strap, so that the
two halves of the row match. The collector rail is Metal1, Metal2 and Metal3
of 4.2 um under the row, shared by the forced and twin collectors, and runs
on to the vss pin. XRm2 returns on its own line to the vss pin, where the
rail also ends. The force column, the collector rail's exit and the supply
tracks of the mirror are 4 um wide, and every change of layer on a path of
more than 0.4 mA has a via array. doc/current_density.rst gives the loads.

Two paths missed their limits in the first version of the fix, which
scripts/current_density.py found. The clamp, one device of 48 fingers of
5 um, carries the whole force current at a low code, 3.7 mA in a 1.2 um
Metal1 rail and 0.25 mA in a 0.16 um finger strip. It is now four devices
of 24 fingers of 2.5 um, each with its own risers. The replica DACs' supply
entered through one Via1 at each end of a 0.4 um rail, with 0.6 mA at the
end nearer the vdrive column. The rail is now 1.2 um, and each end takes
the supply through a 1 um riser with a via array.

The table below gives the wiring of the drawn replica after the fix.
Rwire_shared is negative, because the sense track's weights favour the
emitters nearer its column, and the nearest of them reads 0.33 mV below the
six emitters' mean at 5.88 mA.

.. list-table::
   :header-rows: 1

   * - Element (ohm)
     - 27 C
     - 85 C
   * - Mirror drains to the tap (Rwire_feed)
     - 8.06
     - 9.70
   * - Tap to the forced emitters' mean (Rwire_shared)
     - -0.0060
     - -0.0073
   * - Tap to XRm1 (Rwire_sense)
     - 36.99
     - 44.50
   * - Twin emitters to XRp2 and XRtw (Rwire_twin)
     - 45.33
     - 54.53
   * - Collector rail to the vss pin (Rwire_rail)
     - 0.499
     - 0.600
   * - Forced collectors above the twins (Rwire_rail_forced)
     - 0.043
     - 0.052
   * - XRm2 to the vss pin (Rwire_return)
     - 98.04
     - 117.94

The extracted replica's netlist carries these elements on split nets, and
the wiring bench (benches/blocks/replica_wiring.sp, row
replica_wiring_error) compares the replica difference at code 32 with and
without them.

The table below gives the wiring bench on the extracted replica, with the
bias and the kit buffers from their schematics
(`signoff sim signoff/dicke_switch.toml replica_wiring --corner CORNER
--samples 0`). The wiring raises the forced side's collectors by 0.26 mV
against the twins' and lowers I_F by 0.16 to 0.21% through the feed's drop
in the mirror's drain voltage, and the two nearly cancel.

.. list-table::
   :header-rows: 1

   * - Corner
     - Difference with wiring (mV)
     - Without (mV)
     - Threshold error (%)
     - I_F change (%)
   * - tt
     - 94.639
     - 94.564
     - 0.078
     - -0.161
   * - ss_cold
     - 107.35
     - 107.34
     - 0.012
     - -0.164
   * - ss_hot
     - 120.34
     - 120.32
     - 0.017
     - -0.206
   * - ff_hot
     - 82.444
     - 82.343
     - 0.123
     - -0.161

With the fault tests/faults/replica_tap_on_force_path.patch, which draws
XRm1's head on the force column at the resistor band again, the script
gives Rwire_shared of 2.35 ohm (2.82 ohm at 85 C) on the 4 um column, and
the same bench at tt gives 108.42 mV against 94.56 mV, a threshold error of
14.6%.
