DAC linearity with one device per bit
=====================================

1. Failure
----------

With each bit drawn in the schematic as one device of 2^k units' width and
fingers, the dac_linearity bench (benches/blocks/dac_linearity.sp, eight
fixed-seed mismatch samples at tt, schematic) gave a largest DNL of 0.135 to
0.623 LSB, with two samples over 0.5 LSB (0.623 LSB in sample 6). The
architecture asks for DNL under 0.5 LSB at 3 sigma.

2. Cause
--------

The kit's mismatch model gives every device instance a length and width
offset of 3 nm sigma whatever its size, besides the threshold and mobility
terms that fall with area. A bit drawn as one device takes one length draw,
which moves the 32-unit bit by about 0.5%, or 0.16 LSB at the mid-scale
step. The drawn array has a separate device for every unit, whose offsets
average.

3. Fix
------

Every unit is its own dac_unit instance, so the schematic keeps one mismatch
draw per unit, and the extracted netlist holds every drawn finger. The units
of a bit share their source node and cascode node, which changes no current
at the operating point. With the eight fixed-seed mismatch samples at tt, the
dac_linearity bench gives the largest DNL and INL in the table below.

.. list-table::
   :header-rows: 1

   * - Netlist
     - DNL (LSB)
     - INL (LSB)
   * - Schematic, one draw per unit
     - 0.020 to 0.248
     - 0.017 to 0.124
   * - Extracted by Magic, one draw per finger
     - 0.031 to 0.093
     - 0.027 to 0.064
   * - Extracted and merged (build/merged), one draw per bit and row
     - 0.050 to 0.372
     - 0.038 to 0.208

Note that a bench given the merged netlist sees the spread of one device per
bit, as in the failure above.

4. Bench method
---------------

The bench reads the base current at code 0 and with each bit on alone, seven
operating points, and builds each code's current as the code 0 current plus
the currents of its bits. This holds because the base is held at 0.9 V and
the bits' currents add at that node. Against a .dc sweep of all 64 codes at
tt without mismatch, the largest difference in any code's current is 2.67 nA
(6.8e-5 LSB) and the largest difference in any step is 1.6e-5 LSB, on the
schematic and on the extracted block alike. The eight samples on the extracted block took 269 s
of CPU in all (`signoff sim` at tt with 8 samples), about 34 s a sample, and
on the schematic 49 s in all.
