Resonating inductor of 140 pH
=============================

1. Failure
----------

With the resonating inductor at the 140 pH of the first plan, the passive
network with ideal base currents (benches/blocks/rf.sp, schematic, 0.87 mA of
base current) placed the match below the band. The table below gives the
worst figures over 125 to 155 GHz from `signoff sim` of that bench.

.. list-table::
   :header-rows: 1

   * - L_res, corner
     - Insertion loss (dB)
     - Isolation (dB)
     - Return loss, common (dB)
     - Return loss, throw (dB)
   * - 140 pH, tt
     - 2.06
     - 22.56
     - 13.02
     - 11.82
   * - 140 pH, ss_hot
     - 2.73
     - 20.55
     - 12.75
     - 10.56
   * - 72 pH, tt
     - 1.89
     - 22.58
     - 20.13
     - 20.54
   * - 72 pH, ss_hot
     - 2.50
     - 21.10
     - 16.18
     - 16.67

At 140 pH the selected throw held only 0.56 dB over the 10 dB return loss row
at ss_hot, with no room left for extraction.

2. Cause
--------

The inductor takes only the excess of the off shunt over the 22 fF that the
pi section needs at its throw end. The shunt_pair schematic with its wire
loads gives 33.6 fF at tt and 37.8 fF at ss_hot (benches/blocks/shunt.sp),
so the excess is larger than the first estimate and needs a smaller
inductor.

3. Fix
------

A sweep of the inductor in the same bench put the best value at 72 pH, which
dicke_switch.spice now uses on both sides.
