Calibration and S-parameters with mismatch at the slow corners
==============================================================

1. Run
------

CI draws mismatch samples at the typical corner only. The record below
calibrates every one of eight fixed-seed samples at ss_cold and at ss_hot
with the logic, then takes the S-parameters of both states with the code
held, as the sparam bench does. It was made outside CI with the command
below (records/slow_mismatch.toml includes the models configuration and adds
one row with samples at the slow corners), on the drawn core simulated from
its merged extractions.

.. code-block:: text

   signoff sim records/slow_mismatch.toml sparam --samples 8 -j 8

It took 35.8 minutes of CPU (5.3 minutes on 8 cores). Every sample held code
63 without cal_fail.

2. Results
----------

The table below gives the range of the worst figures over 125 to 155 GHz
across the eight samples of each corner, with the resonator at 33 pH.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_cold
     - ss_hot
   * - insertion loss, dB (at most 3.5)
     - 2.78 to 3.18
     - 2.88 to 3.32
   * - isolation, dB (at least 20)
     - 21.41 to 22.02
     - 21.07 to 21.57
   * - return loss, common port, dB (at least 10)
     - 11.79 to 12.98
     - 11.54 to 12.89
   * - return loss, selected throw, dB (at least 10)
     - 11.04 to 15.03
     - 10.44 to 14.91

3. Failure and fix
------------------

The first run, with the resonator at 34 pH, missed the selected throw's
return loss in one ss_hot sample (9.94 dB, the samples ranging from 9.94 to
14.01 dB). The kit's 10% area sigma of every npn13G2 instance moves the off
shunt's capacitance by about 6% a side, which detunes the throw node against
the fixed resonator. At 33 pH every sample meets every row, as the table
shows, while the nominal isolation at ss_hot falls by 0.1 dB. The note on the
resonator against the drawn shunt gives the sweep.
