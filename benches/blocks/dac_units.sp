* dac_units: DNL and INL of the extracted base_dac with a draw a finger

* ---------------------------------------------------------------------------
* dac_units.sp   static linearity of the finger-level extracted base_dac
* ---------------------------------------------------------------------------
* build/units/base_dac.spice is Magic's netlist of the drawn DAC with every
* finger its own device and every parameter kept, so each finger takes its
* own mismatch draw, as on silicon. The merged netlist that the whole-IP
* benches simulate holds one device a bit and row.

.include $ROOT/build/units/base_dac.spice
.include ../../spice/bias.spice
.include ../lib/dac_linearity.spice

Xdac    dac_out d0 d1 d2 d3 d4 d5 en steer vbp vbc vdd vdrive 0  base_dac_units

* Every operating point of the 1,500 devices needs gmin stepping. KLU, with
* the first plain Newton attempt skipped, cuts a run at tt from 28.5 s to
* 11.5 s of CPU with the same figures to five digits.
.option klu noopiter
