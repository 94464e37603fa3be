Device parameters and mismatch draws of the merged netlists
===========================================================

1. Failure
----------

scripts/merge_extracted.py wrote each merged MOS with w, l, ng and its
junctions only. Magic writes pre_layout=0 on every MOS, so the merged
netlists lost it, and the kit added its pre-layout estimates of the device
capacitances on top of the wiring capacitors that Magic had extracted. The
merge also made each bit and row of the DAC one device with one mismatch
draw. With the eight fixed-seed samples at tt, the dac_linearity bench on
the merged netlist (`signoff sim signoff/dicke_switch.toml dac_linearity
--corner tt --samples 8`) gives a largest DNL of 0.073 to 0.462 LSB.

2. Fix
------

Fingers merge only where every parameter that is not summed (l, pre_layout
and any other) agrees, and the merged device keeps them. The whole-IP
benches keep the merged netlists for their CPU time. `make extracted` also
writes Magic's netlist of base_dac and of replica unmerged, with every
finger its own device, as the subcircuits base_dac_units and replica_units
(build/units). Fingers can't be merged within a unit, because the units of
a bit share all their nets. The dac_units bench (benches/blocks/dac_units.sp)
runs the dac_linearity measurement on base_dac_units, and gives a largest
DNL of 0.047 to 0.132 LSB and INL of 0.034 to 0.070 LSB over the same
samples, with full scale from 2.433 to 2.560 mA.

The CPU times of the benches are given in the table below (user time of
`signoff sim signoff/dicke_switch.toml BENCH --corner tt`).

.. list-table::
   :header-rows: 1

   * - Bench and netlist
     - Nominal (s)
     - Eight samples (s)
   * - dac_linearity, merged, before the change
     - 4.2
     - 17.7
   * - dac_linearity, merged
     - 5.4
     - 28.3
   * - dac_units, every finger
     - 15 to 21
     - 111

Every operating point of the finger-level netlist needs gmin stepping. The
dac_units deck runs KLU with the first plain Newton attempt skipped, which
cut a run from 28.5 s to 11.5 s of CPU with the same figures to five digits.
