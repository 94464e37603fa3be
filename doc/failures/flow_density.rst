Density rules in the flow's DRC
===============================

1. Failure
----------

In a run of the flow bench (`signoff sim signoff/dicke_switch.toml flow`,
on the routed layout of sar_cal, from the working tree before commit
cc51fb0, when every marker of the flow's deck was counted) the bench
printed violations = 15. The router and the antenna check find nothing, and every one of the 15 markers of the flow's
KLayout deck (sg13g2_minimal) is a density rule. The table below lists them
with the deck's bounds.

==============================  =================================================
Rules                           Bound
==============================  =================================================
AFil.g/g1                       Activ, 35 to 55 % of the die
AFil.g2/g3                      Activ, 25 to 65 % of any 800 um window
GFil.g                          GatPoly, at least 15 % of the die
M1.j/k to M5.j/k                Metal1 to Metal5, 35 to 60 % of the die
M1Fil.h/k to M5Fil.h/k          Metal1 to Metal5, 25 to 75 % of any 800 um window
TM1.c/d, TM2.c/d                TopMetal1 and TopMetal2, 25 to 70 % of the die
==============================  =================================================

2. Cause
--------

The die is 125 um square and holds about 320 cells. The drawn layout
covers about 17 % of the die in Activ, 9 % in GatPoly, 17 % in Metal1, under
6 % in Metal2 to Metal5 and under 20 % in each top metal. The window rules
are written for 800 um of chip area, far more than the block. The flow's
metal fill (USE_FILL with the platform's rules) was run on an earlier
140 um floorplan and left 12 of the markers. It met TM1.c/d, TM2.c/d and
M5Fil.h/k, but did not reach 35 % on Metal1 to Metal5, and it has no Activ
or GatPoly fill.

3. Fix
------

The kit's Activ and GatPoly filler fills inside a seal ring only, which a
block has none of, and fill over the block would also stop the IP's own
routing from crossing it. Density is therefore left to the fill of the
level that places the block, as signoff's own DRC of a block leaves it out.
The flow script runs the flow's deck a second time on the final GDS with the
deck's own switch densityRules=false, and counts those markers in
flow.violations with the routing and antenna counts. The first run's density
markers (15 on the 125 um die) are printed apart as flow.density_markers,
which gates nothing.
