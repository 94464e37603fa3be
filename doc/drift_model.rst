Loss and isolation over temperature at a held code
==================================================

1. Run
------

The start-up calibration sets the shunts' base current once, and the part
then holds its code while its temperature moves. This record holds the code
found by a calibration at either end of the range (-20 C and 85 C, vref at
100 mV) and takes the worst insertion loss and isolation over 125 to
155 GHz, of both states, every 15 C from -20 to 85 C.

The calibrations run on transistors with the logic in d_cosim. For the
sweep, each side of shunt_pair is replaced by the Verilog-A shunt
(va/dicke_shunt.va), characterised and fitted in the same run at -20, 27 and
85 C with its reference at the corner's 27 C, and the extracted wiring
capacitance of shunt_pair is kept. The rest of the IP stays transistors,
with base_dac and replica from their merged extractions and the level
shifters, comparator, bias and logic buffers from their schematics. At both
ends of the range each held code is also simulated with the extracted
npn13G2 shunts, which gives the model's error.

The record was made at the tt corner, outside CI, from the working tree
before the commit that adds this file. records/drift_model.toml includes the
models configuration and adds the drift_model bench (benches/drift_model.py).
The command below runs it.

.. code-block:: text

   make drift-record

The target runs the following command.

.. code-block:: text

   signoff sim records/drift_model.toml drift_model --corner tt

It took 4.7 minutes of CPU (277.6 s user and 4.3 s system) on one core.
Each calibration took about 61 s and each of the 20 whole-IP S-parameter
runs 5 to 11 s. The bench also writes the sweep as drift_model.csv in its
run folder.

2. Held codes
-------------

The two calibrations ended as the next table shows.

.. list-table::
   :header-rows: 1

   * - Calibration temperature
     - Held code
     - cal_fail
   * - -20 C
     - 11
     - low
   * - 85 C
     - 63
     - high

The calibration at 85 C ended with cal_fail high (section 5), so its column
below is code 63, the fail-safe code, held over the range.

3. Loss and isolation over temperature
--------------------------------------

The next table gives the worst figures over 125 to 155 GHz of both states,
with the Verilog-A shunts, for each held code.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - Loss at code 11 (dB)
     - Isolation at code 11 (dB)
     - Loss at code 63 (dB)
     - Isolation at code 63 (dB)
   * - -20
     - 2.518
     - 22.22
     - 2.493
     - 22.90
   * - -5
     - 2.500
     - 22.09
     - 2.472
     - 22.86
   * - 10
     - 2.489
     - 21.96
     - 2.457
     - 22.82
   * - 25
     - 2.482
     - 21.83
     - 2.447
     - 22.77
   * - 40
     - 2.480
     - 21.70
     - 2.441
     - 22.73
   * - 55
     - 2.480
     - 21.57
     - 2.438
     - 22.68
   * - 70
     - 2.482
     - 21.44
     - 2.437
     - 22.64
   * - 85
     - 2.487
     - 21.32
     - 2.437
     - 22.59

Over the range the part calibrated at -20 C keeps at least 21.32 dB of
isolation with at most 2.52 dB of loss, and code 63 keeps at least 22.59 dB
with at most 2.49 dB. Every point is within the limits of the insertion loss
and isolation rows. Isolation falls by 0.90 dB from -20 to 85 C at code 11
and by 0.31 dB at code 63. The fitted knee of Ron, the part that depends on
base current, grows by 0.66% per kelvin while the floor falls by 0.014% per
kelvin, and the knee weighs more at the lower base current of code 11.

4. Model against transistors
----------------------------

The next table compares the model with the extracted transistors at both
ends of the range, for each held code. The error is the model's figure less
the transistors'.

.. list-table::
   :header-rows: 1

   * - Code
     - Temperature (C)
     - Loss, transistors (dB)
     - Loss, model (dB)
     - Loss error (dB)
     - Isolation, transistors (dB)
     - Isolation, model (dB)
     - Isolation error (dB)
   * - 11
     - -20
     - 2.280
     - 2.518
     - 0.238
     - 22.08
     - 22.22
     - 0.142
   * - 11
     - 85
     - 2.384
     - 2.487
     - 0.102
     - 21.25
     - 21.32
     - 0.072
   * - 63
     - -20
     - 2.253
     - 2.493
     - 0.241
     - 22.83
     - 22.90
     - 0.067
   * - 63
     - 85
     - 2.335
     - 2.437
     - 0.102
     - 22.49
     - 22.59
     - 0.099

The model reads loss 0.10 to 0.24 dB high and isolation 0.07 to 0.14 dB
high. It follows the fall of isolation with temperature to within 0.07 dB
(0.83 dB on transistors and 0.90 dB on the model at code 11). It does not
follow the trend of loss. From -20 to 85 C the transistors' loss rises by
0.10 dB at code 11 and 0.08 dB at code 63, while the model's falls by
0.03 dB and 0.06 dB. The loss column of section 3 is therefore pessimistic
by up to 0.24 dB, most of it at the cold end.

5. Failure at the hot end
-------------------------

The calibration at 85 C ended with cal_done and cal_fail high and held code
63. A copy of its deck that also reads the comparator at every capture
(52.6 s of CPU) gave the next table, in order (six search steps, then the
verify). The output is taken before the logic's input buffer, whose
threshold lies near half the 1.2 V rail.

.. list-table::
   :header-rows: 1

   * - Capture
     - Trial code
     - Replica difference at the comparator (mV)
     - Output (V)
   * - 1
     - 32
     - -0.819
     - 0.085
   * - 2
     - 48
     - 1.490
     - 1.125
   * - 3
     - 40
     - 0.528
     - 0.773
   * - 4
     - 36
     - -0.086
     - 0.142
   * - 5
     - 38
     - 0.232
     - 0.376
   * - 6
     - 39
     - 0.387
     - 0.605
   * - verify
     - 39
     - 0.382
     - 0.572

Step 6 passed code 39 with an output of 0.605 V. The verify of the same code,
at almost the same difference, read 0.572 V and failed, so the logic flagged
the part and held code 63. This is the mechanism of
doc/failures/cal_fail_sample.rst, in which the continuous-time comparator
leaves an input band of some tenths of a millivolt where its output at the
capture is no logic level. Here the nominal part meets it, without mismatch,
at 85 C. No bench of the specification calibrates the tt corner at 85 C, and
the latch named in that note as the fix is not made yet.
