Resonator against the drawn shunt
=================================

1. Failure
----------

With the drawn shunt_pair extracted and the loop inductance computed from
its layout (2.057 pH a side), the 72 pH resonator no longer matched the
throw. The passive network with ideal base currents (benches/blocks/rf.sp,
extracted, 0.87 mA of base current, `signoff sim` at tt) gave the worst
figures over 125 to 155 GHz in the table below.

.. list-table::
   :header-rows: 1

   * - L_res, corner
     - Insertion loss (dB)
     - Isolation (dB)
     - Return loss, common (dB)
     - Return loss, throw (dB)
   * - 72 pH, tt
     - 3.09
     - 21.59
     - 9.90
     - 6.24
   * - 42 pH, tt
     - 2.41
     - 22.51
     - 14.52
     - 10.65
   * - 42 pH, ss_hot
     - 3.08
     - 20.63
     - 13.08
     - 9.73

Both return loss rows were missed at 72 pH, and at 42 pH the selected throw
still missed 10 dB at ss_hot.

2. Cause
--------

The drawn block holds far more off capacitance than the schematic. The
shunt bench (benches/blocks/shunt.sp) gives 28.8 fF a side at tt on the
schematic, which carries no wire loads now, and 51.0 fF on the extracted
layout (54.7 fF at ss_hot). The emitter plates account for 8.9 fF of the
difference, because a copy of the layout without Via3 and the plates above
Metal3, its emitters joined by one narrow Metal3 strip, extracts to 42.1 fF.
The rest lies in the PCell's own emitter bar beside its collector rail, the
collector tie strips and the base rail. The extracted emitter of each side
holds 10.2 fF to its collector piece, 9.1 fF to the substrate and 6.4 fF to
its base. The resonator must therefore take a larger excess over the
22 fF of the pi section than the 12 fF that was first estimated for the
plates.

The loop inductance is no larger than the 2 pH placeholder that it
replaces. The table below gives the parts of side a, from
scripts/shunt_loop.py on the built GDS. Each part's figure holds its own
term, its coupling to the other parts of the stack, and the same with the
images in the ground plane at the top of Metal1.

.. list-table::
   :header-rows: 1

   * - Part
     - Own and coupled (pH)
     - Image (pH)
   * - Via1 to Metal5 (device Via1, Metal2 bars, Via2 to Via4, plates)
     - 0.513
     - 0.385
   * - TopVia1
     - 0.117
     - 0.067
   * - TopMetal1
     - 0.266
     - 0.143
   * - TopVia2
     - 0.353
     - 0.176
   * - Collector strips, three in parallel
     - 0.038
     -

The emitter stack is 2.020 pH and the loop 2.057 pH. TopMetal1 and TopVia2,
which only a shunt under a TopMetal1 section of the line would avoid, hold
0.94 pH of it.

3. Fix
------

A sweep of the resonator in the same bench on the extracted shunt placed
the best value at 36 pH. There isolation peaks at ss_hot, its tightest
corner, and the selected throw keeps 2.2 dB over its row. The table below
gives the sweep at 0.87 mA.

.. list-table::
   :header-rows: 1

   * - L_res
     - tt: IL, iso, RL common, RL throw (dB)
     - ss_hot: IL, iso, RL common, RL throw (dB)
   * - 38 pH
     - 2.30, 22.56, 16.06, 12.45
     - 2.96, 20.84, 13.96, 11.19
   * - 36 pH
     - 2.25, 22.34, 16.94, 13.73
     - 2.90, 20.96, 14.40, 12.19
   * - 34 pH
     - 2.21, 22.10, 17.76, 15.44
     - 2.85, 20.81, 14.78, 13.47
   * - 32 pH
     - 2.18, 21.84, 17.84, 14.87
     - 2.80, 20.57, 14.99, 15.13

dicke_switch.spice and rf.sp now use 36 pH on both sides, and the shunt
loop of both is l_loop from build/layout/shunt_loop.spice. The table below
gives rf.sp at 36 pH on the extracted shunt at every corner, with 0.87 mA
and with 0.6 mA (a low code) of base current.

.. list-table::
   :header-rows: 1

   * - Corner, base current
     - Insertion loss (dB)
     - Isolation (dB)
     - Return loss, common (dB)
     - Return loss, throw (dB)
   * - tt, 0.87 mA
     - 2.25
     - 22.34
     - 16.94
     - 13.73
   * - tt, 0.6 mA
     - 2.26
     - 22.11
     - 17.01
     - 13.73
   * - ss_cold, 0.87 mA
     - 2.77
     - 21.58
     - 14.64
     - 12.90
   * - ss_cold, 0.6 mA
     - 2.78
     - 21.40
     - 14.69
     - 12.90
   * - ss_hot, 0.87 mA
     - 2.90
     - 20.96
     - 14.40
     - 12.19
   * - ss_hot, 0.6 mA
     - 2.91
     - 20.68
     - 14.49
     - 12.19
   * - ff_hot, 0.87 mA
     - 1.89
     - 23.07
     - 16.09
     - 14.61
   * - ff_hot, 0.6 mA
     - 1.90
     - 22.76
     - 16.16
     - 14.62

Isolation at ss_hot with 0.6 mA holds 0.68 dB over its row, which is the
least margin of the network.

4. Range crossing
-----------------

At the crossing of slow transistors with fast passives (ss MOS, HBT wcs,
res and cap bcs, 1.08 V, -20 C), rf.sp at 36 pH gave 9.83 dB of return loss
at the selected throw (`signoff sim crossings/crossings.toml shunt rf`,
extracted shunt), under the 10 dB row. The off shunt's capacitance is high
there while the MIM junction capacitors and DC blocks are low, and the 36 pH
resonator sits at the edge of the band. A sweep of the resonator over the
same crossings and the four corners of CI (`--at lres=...`) gave the figures
below at 0.87 mA, as the worst over the corners of each set.

.. list-table::
   :header-rows: 1

   * - L_res
     - Worst RL throw, crossings (dB)
     - Worst RL throw, CI corners (dB)
     - Worst isolation, CI corners at 0.6 mA (dB)
   * - 33 pH
     - 11.31
     - 14.03
     - 20.38
   * - 34 pH
     - 10.76
     - 13.46
     - 20.50
   * - 36 pH
     - 9.83
     - 12.19
     - 20.68

The resonator was first set to 34 pH, which meets every RF row at the
crossings. The calibration and S-parameters with mismatch at the slow
corners (see that record) then missed the selected throw's return loss in
one ss_hot sample at 34 pH (9.94 dB), so the resonator is now 33 pH in
dicke_switch.spice and rf.sp. That meets every RF row at the crossings and in
all sixteen slow samples, and keeps isolation at ss_hot with 0.6 mA 0.4 dB
over its row. That low code does not occur at ss_hot, where the calibration
holds code 63. The tables of section 3 are the 36 pH figures as they were
run.
