* ---------------------------------------------------------------------------
* rf_inductor.spice   inductor with series loss, Q set at 140 GHz
* ---------------------------------------------------------------------------
* The kit has no inductor model, so every inductor of the passive network is
* an L with the series R that gives its quality factor at 140 GHz.

.subckt rf_inductor p n l=100p q=15
L1   p    mid  {l}
R1   mid  n    {2*3.14159265*140e9*l/q}
.ends rf_inductor
