Current density of the shunt's base feed
========================================

1. Failure
----------

The first current-density table of the drawn core (`make current-density`,
scripts/current_density.py on the built GDS) found the base feed of each
side of shunt_pair over the limits of the SG13G2 Process Specification
section 2.15 at the full-scale base current of 2.6 mA a side. Each device's
0.87 mA ran through a Metal1 stub of 0.44 um (limit 0.44 mA) and two Via1
cuts (0.44 mA a cut, limit 0.4 mA), and the Metal2 strap that joins the
three stubs, about 0.84 um wide, carried 2.6 mA (limit 1.69 mA).

2. Cause
--------

The stub was drawn only as tall as the PCell's base rail end needed for one
row of vias, and the strap as narrow as the spacing rules allowed, with no
check of the current they carry.

3. Fix
------

Each stub runs 0.76 um further down past the rail, so it is 1.2 um tall and
holds a Via1 array of nine cuts, and the strap is 1.4 um wide. The stub
reaches 0.6 um further out, so the collector frame moves out by as much.
The table then gives 0.87 mA in 2.68 um of Metal1, 0.105 mA a Via1 cut and
2.6 mA in 1.6 um of Metal2, all met. The loop inductance from
scripts/shunt_loop.py moved from 2.057 to 2.060 pH a side, and
`signoff run signoff/shunt_pair.toml` passed (DRC, LVS, its rows and its
fault). The RF rows of the CI run of commit bd87af6 were taken with the
widened feed.
