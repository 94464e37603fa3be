* dac_linearity: base current of each bit, DNL and INL of the 64 codes

* ---------------------------------------------------------------------------
* dac_linearity.sp   static linearity of base_dac into a shunt base
* ---------------------------------------------------------------------------

.include ../../spice/bias.spice
.include ../lib/dac_linearity.spice

Xdac    dac_out d0 d1 d2 d3 d4 d5 en steer vbp vbc vdd vdrive 0  base_dac
