On-resistance of the saturated shunt in transient analysis
==========================================================

1. Failure
----------

At tt with code 14, the function bench (`signoff sim`, schematic) gave
20.1 dB isolation and 1.90 dB through loss at 140 GHz, while the sparam bench
on the same code gave 22.9 dB and 1.71 dB. The burst result did not change
with the source amplitude (10, 100 and 300 mV) or with the measurement
window, so it was no settling or large-signal effect.

2. Cause
--------

The shunt_pair was driven alone with 0.867 mA of ideal base current, and its
impedance was taken from a sine through 50 ohm in transient analysis and from
.sp and a DC difference of the same deck. DC and .sp agree on 3.33 ohm. The
transient figure depends on the maximum step, as the table below shows for a
40 GHz sine (shunt_pair schematic, gear, reltol 1e-4).

.. list-table::
   :header-rows: 1

   * - Maximum step (ps)
     - Transient Ron (ohm)
   * - 1.44
     - 3.48
   * - 0.72
     - 3.65
   * - 0.36
     - 4.02
   * - 0.18
     - 4.75

The excess roughly doubles each time the step is halved. Trapezoidal
integration gave 5.13 ohm at 140 GHz and 0.18 ps. In a renamed copy of the
kit's npn13G2 card used for this test only, setting the epitaxial charge
parameters qco and gamm to zero made the transient figure independent of the
step (4.57 ohm at both 0.18 and 0.36 ps), while zeroing tr, tf, the
parasitic PNP or its junction capacitances did not. The transient error
therefore comes from the quasi-saturation charge of the VBIC model in
ngspice, whose time constant with the kit's qco of 1e-18 is far below any
usable step. The function bench must run at about 0.18 ps for a 140 GHz
burst, so it reads the on shunt about 1.4 ohm high at 0.55 mA of base
current. The error falls as the base current rises (3.29 ohm transient at
2.6 mA and 0.36 ps).

3. Fix
------

No change to the kit or the simulator is made, and the function bench keeps
its 0.18 ps step. The decision threshold was lowered from 3.6 to 3.4 ohm,
which raises the typical code from 14 to 20 and the base current from 0.55
to 0.78 mA. This gives the shunt more margin in both analyses, and the
threshold note gives the budget. The function rows stay the transient
figures as the specification defines them.
