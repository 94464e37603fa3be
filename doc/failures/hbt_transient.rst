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

3. Recorded case
----------------

The deck tests/cases/vbic_saturated_transient.sp holds the defect at its
smallest: one npn13G2 of Nx 10 with collector and emitter at ground, fed with
0.183 mA of base current and no signal, so nothing in it moves. Its operating
point gives v(b) = 905.5 mV, and a 100 ps transient from that point must hold
it. The table below gives what `ngspice -b tests/cases/vbic_saturated_transient.sp`
printed on this machine (ngspice 45, the kit's hbt_typ card, gear).

.. list-table::
   :header-rows: 1

   * - Maximum step (ps)
     - v(b) after 100 ps (mV)
   * - 1.44
     - 899.8
   * - 0.72
     - 894.9
   * - 0.36
     - 884.1
   * - 0.18
     - 858.9

At 0.045 ps the run stops at its first time point with 'timestep too small'.
The loss of base current grows as the step shrinks, which fits a charge
stamped with its conductance but without its right-hand-side current (ag0
times Cbcx times Vbcx). .op, .ac, .sp and .noise do not integrate that charge
and are not affected, nor is an off device, which carries no such charge.

4. Fix
------

No change is made to the kit's card or the simulator. The function bench
keeps its 0.18 ps burst and prints its transient isolation as the
specification defines it. The same bench also prints sp_isolation_db,
the isolation at 140 GHz from .sp of the very code and mismatch sample that
its burst used, and the project rows function_sp_corners and
function_sp_typical hold that to 20 dB at every corner and at the eight tt
samples. That is the stand-in while the transient reads the on shunt high.
The decision threshold of 3.4 ohm (see the note on the threshold) stays,
because function_corners is met in the transient and must stay met.

With the replica built from six Nx 1 devices (see the note on the replica's
spread), the held codes at tt lie closer together, and the whole CI run of
this change gave 20.59 to 22.80 dB of burst isolation over the eight tt
samples and 20.87 to 21.61 dB over the four corners, so function_typical and
function_corners are met in the transient itself. The stand-in rows stay,
because the transient still reads the on shunt high by the amount of the
table above.
