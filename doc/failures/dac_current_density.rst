DAC lines narrower than their current
=====================================

1. Failure
----------

The base line of base_dac was a Metal1 bar 0.40 um wide, which carries the
full scale (2.493 mA at tt, base_dac bench, extracted) to the port, about
6.2 mA/um against the 1 mA/um that the SG13G2 Process Specification
(section 2.15) allows Metal1. The dump row's line to vss, which carries the
same current while the units in use run into the dump, was the same bar,
and the vdrive plate over the source row was 1.30 um tall. The failure was
found by reading the layout against those limits. No simulation shows it,
because the extraction holds capacitance only.

2. Fix
------

The base and vss lines are Metal1 2.70 um tall over the whole unit span,
and the vdrive plate is 3.00 um tall over the array. The base line takes
the room that the dump row's steering tracks left free, because the dump
row now has one steering track in place of six. The paths that carry more than
0.4 mA are listed in the table below. Every unit's own bars, jumper and
vias carry one unit's 40 uA, and the links from the array to the shifter
row carry only the row's own current.

.. list-table::
   :header-rows: 1

   * - Path
     - Current (mA)
     - Drawn
     - Limit (mA)
   * - base line to the base port
     - 2.6
     - Metal1, 2.70 um
     - 2.70
   * - dump line to the vss port
     - 2.6
     - Metal1, 2.70 um
     - 2.70
   * - vdrive plate from the vdrive port
     - 2.6
     - Metal1, 3.00 um
     - 3.00
