Block benches at the range crossings
====================================

1. Crossings
------------

Each block's shortest bench was run once, outside CI, at four crossings of
the specification's ranges that the corners of CI do not cover. They are
defined in crossings/crossings.toml, which is kept out of signoff/ because
CI runs every configuration there. The drawn blocks (shunt_pair, base_dac
and replica) were simulated from their merged extractions, and the others
from their schematics. The table below gives the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - HBT
     - Resistors and capacitors
     - vdd (V)
     - vdrive (V)
     - Temperature (C)
   * - slow_cold
     - ss
     - wcs
     - wcs
     - 1.08
     - 3.0
     - -20
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 1.08
     - 3.0
     - 85
   * - slow_passive_fast
     - ss
     - wcs
     - bcs
     - 1.08
     - 3.0
     - -20
   * - fast_passive_slow
     - ff
     - bcs
     - wcs
     - 1.32
     - 3.6
     - 85

2. Results
----------

The figures below were printed by the three commands that follow, run on
the blocks as drawn here, the last of them with the resonator at 33 pH.
Every row of the configuration is met at every crossing.

.. code-block:: text

   signoff sim crossings/crossings.toml level_shifter bias comparator sar_cal
   signoff sim crossings/crossings.toml base_dac replica
   signoff sim crossings/crossings.toml shunt rf

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow_cold
     - fast_hot_low
     - slow_passive_fast
     - fast_passive_slow
   * - level shifter delay, ns (at most 5)
     - 1.83
     - 1.86
     - 1.82
     - 1.58
   * - level shifter off after vdd falls, ns (at most 1000)
     - 29.3
     - 42.9
     - 29.3
     - 35.5
   * - bias vbp time constant, ns (at most 30)
     - 20.4
     - 19.8
     - 17.4
     - 23.0
   * - bias vbc time constant, ns (at most 30)
     - 21.0
     - 19.2
     - 17.4
     - 23.0
   * - comparator offset, mV (within 2)
     - 0.20
     - 0.06
     - 0.20
     - 0.12
   * - comparator resolve after park, ns (at most 350)
     - 138
     - 144
     - 135
     - 162
   * - DAC full scale, mA (at most 2.6)
     - 2.472
     - 2.457
     - 2.472
     - 2.498
   * - DAC off leakage, % of full scale (at most 0.2)
     - 1.2e-8
     - 1.7e-8
     - 1.2e-8
     - 1.5e-8
   * - DAC on error from 50 ns, % (at most 2)
     - 0.99
     - 0.85
     - 0.74
     - 1.01
   * - DAC off residual from 50 ns, % (at most 1)
     - 8.0e-6
     - 1.0e-5
     - 8.0e-6
     - 7.9e-6
   * - replica tracking, % (within 10)
     - 1.58
     - 8.41
     - 1.58
     - 7.74
   * - insertion loss, 0.87 mA, dB (at most 3.5)
     - 2.71
     - 2.05
     - 2.77
     - 1.98
   * - isolation, 0.6 mA, dB (at least 20)
     - 21.07
     - 22.40
     - 21.24
     - 22.26
   * - return loss common, 0.87 mA, dB (at least 10)
     - 15.04
     - 14.55
     - 13.66
     - 15.48
   * - return loss selected throw, 0.87 mA, dB (at least 10)
     - 15.17
     - 14.07
     - 11.31
     - 12.62
   * - shunt Ron at 2.52 mA, ohm (at most 4.0)
     - 3.57
     - 2.47
     - 3.57
     - 2.47
   * - search cycles (at most 64)
     - 59
     - 59
     - 59
     - 59

3. Case kept in CI
------------------

With the resonator at 36 pH, the selected throw's return loss at
slow_passive_fast was 9.83 dB, under its 10 dB row. The resonator was
retuned to 33 pH (see the note on the resonator against the drawn shunt),
and that crossing is kept in CI as the row crossing_return_loss_throw of
signoff/shunt_pair.toml.
