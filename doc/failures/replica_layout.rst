First drawn replica against DRC and LVS
=======================================

1. Failure
----------

The first layout from layout/replica.py failed the kit's DRC deck
(`signoff run signoff/replica.toml --only drc,lvs`) with 149 LU.a items,
12 NW.e1 items, 56 off-grid Metal2 and Via1 shapes, two M3.c and M3.c1
items, and, once those were mended, NBL.b items between well ties. LVS then
found the replica HBTs with base and collector exchanged: the vss port held
two npn13g2 bases, and base_forced and base_twin stood unmatched.

2. Cause
--------

The vdrive well of the DAC sources ran 640 um with a tie at each end, and
each force-mirror device ran 80 um from its tie, against LU.a's 20 um. Ties
inside ThickGateOx had 0.5 um of NWell around them, against 0.62 um. Riser
positions of the wide devices were computed at thirds of their length and
not snapped to the 5 nm grid. Vias of the 2 um risers reached past the ends
of their tracks. Well ties closer than 1.5 um left their nBuLay too close.
In the npn13G2 PCell the lower Metal1 rail is the base and the upper one the
collector, the reverse of what the script assumed.

3. Fix
------

Every DAC column has its own vdrive tie between the cascode and the next
column, and each long PMOS (the force mirror's six parts and the level
shifters' 30 um pull-up) has a tie strip along its length above its drain
rail. Ties in thick oxide have 0.7 um of well around them, risers are
snapped, tracks run 1.3 um past their last riser, and ties keep 1.5 um of
nBuLay space. The HBTs are turned by 180 degrees, all the same way, so the
base rail faces the channel and the collector rail drops to the ground
rail. DRC is clean and LVS matches 620 devices and 16 ports.
