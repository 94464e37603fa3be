DAC power with its unused units in the dump
===========================================

1. Failure
----------

Each bit of base_dac steered its units to the base or to the dump, and every
unit drew its current in both cases, so the DAC drew its full scale from
vdrive whatever the held code. The base_dac block bench
(benches/blocks/base_dac.sp, `signoff sim signoff/dicke_switch.toml base_dac
--corner tt --samples 0`, extracted and merged) read 2.698 mA from vdrive at
code 63 with the bias, and the whole IP drew 8.80 to 9.25 mW after
calibration at every held code (cal bench, eight samples at tt). The search
for the lowest passing code then saved no power.

2. Cause
--------

The cascode gates of all 63 units shared one node, switched by the enable
alone, so a unit could only be moved between base and dump, never turned off.

3. Fix
------

Each bit has its own cascode gate node and switch. The gate is at vbc only
while en and the bit's code line are both high: two hv NMOS in series from
vbc, gated by en and the code bit, and two hv PMOS in parallel to vdrive
with the same gates. The NMOS of bit 5 are 4 um each, so the pair moves its
0.1 pF of cascode gates as fast as the shared switch moved 0.2 pF, and the
lower bits scale down to 0.5 um. A new input steer, through an eighth level
shifter, steers every unit in use to the base while it is high and to the
dump while it is low. The logic must drive the code lines with the held
code from the arming of the selected side, and steer with cal_done, so that
cal_done still moves only the steering pairs.

The DAC's own current from vdrive, with en and steer high, is given in the
table below (base_dac bench at tt, extracted and merged, figures
drive_code0_ma, drive_code21_ma and drive_code63_ma). The bias branches draw
about 0.20 mA more from the same rail.

.. list-table::
   :header-rows: 1

   * - Code
     - Base current (mA)
     - DAC current from vdrive (mA)
   * - 0
     - 0.00000003
     - 0.0020
   * - 21
     - 0.831
     - 0.836
   * - 63
     - 2.493
     - 2.501

The current that leaks into the base at code 0, enabled and steered to the
base, is 2.9e-5 uA at tt, 4.0e-7 uA at ss_cold, 5.2e-4 uA at ss_hot and
7.9e-3 uA at ff_hot (figure dac_linearity.zero_code_ua of
`signoff sim signoff/base_dac.toml dac_linearity --corner CORNER --samples 0`,
on the block's own extraction), against 5 uA (0.2% of full scale). Full scale
at code 63 is 2.493, 2.472, 2.394 and 2.498 mA at the same corners, and
`signoff run signoff/base_dac.toml` passes DRC, LVS, the dac_full_scale row
and its fault. The base_dac bench gives an enable error 50 ns after turn-on
at code 63 of 0.59% at tt and 0.50% at ff_hot (extracted and merged). A copy
of that bench's deck at ss_cold, run by hand with steer rising at code 63
and en already high, settles the base current within 0.011% 50 ns after the
steering edge.
