D-band Dicke switch on IHP SG13G2
=================================

1. Description
--------------

The IP is a single-pole double-throw switch for 125 to 155 GHz, placed
ahead of the first LNA of a radiometer receiver so that the receiver
alternates between the antenna and a reference. Each throw port has a
quarter-wave shunt of three npn13G2 (Nx 10) in reverse saturation, with the
emitter on the RF node and the collector at ground. With base current the
device shorts the node, and the quarter-wave line turns the short into an
open at the common junction. With its base emptied the device is the
throw-side capacitor of the line's pi section, and an inductor to ground
resonates its excess.

Each side's base is fed through an inductor by a 6-bit cascoded PMOS
current-steering DAC on the drive rail, with a pull-down that empties the
base at turn-off. At start-up a successive-approximation search finds the
code at which a 1/5 replica of the shunt, held at a forced current, shows an
on-resistance under vref / I_F (3.4 ohm), and holds a code a fixed guard
above it for both DACs. Only the bits of the held code draw current, so the
supply power follows the base drive that the part needs. The calibration
then powers down and sel chooses the throw through gates only, with no
clock. The shunt pair, the base DACs and the
replica form the drawn core. The lines, inductors and DC blocks lie outside
it.

2. Block diagram
----------------

The diagram below shows the RF path and the drive and calibration blocks.

.. code-block:: text

                throw_a                                      throw_b
                   |                                            |
                C_block                                      C_block
                   |                                            |
      L_res_a ---- node_a ---- lambda/4 ----+---- lambda/4 ---- node_b ---- L_res_b
                   |                        |                   |
              shunt_pair(a) <- L_feed_a    C_block           shunt_pair(b) <- L_feed_b
                   ^                        |                   ^
             base_dac(a)                  common            base_dac(b)
                   ^                                            ^
                   +------ code, en_a, en_b --- sar_cal --------+
                                                  ^
     replica (forced and twin, 1/N HBTs and DACs) -> comparator <- vref
                   bias <- iref

3. Pins
-------

The IP has the pins in the table below. The selected throw is the one that
passes RF to the common port.

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 52

   * - Pin
     - Direction
     - Domain
     - Function
   * - common, throw_a, throw_b
     - RF
     - 50 ohm
     - DC blocked inside the IP
   * - vdd, vss
     - supply
     - core
     - logic, comparator, replica force and level shifter inputs
   * - vdrive
     - supply
     - drive
     - DACs, their bias and the base pull-downs
   * - clk
     - input
     - core
     - 10 MHz calibration clock
   * - rst_n
     - input
     - core
     - asynchronous assert, synchronous release; release starts the calibration
   * - sel
     - input
     - core
     - low selects throw_a (shunt b on), high selects throw_b; ignored until cal_done
   * - iref
     - input
     - core
     - 10 uA into the pin
   * - vref
     - input
     - analog
     - decision threshold of the replica difference, I_F x Ron
   * - cal_done
     - output
     - core
     - the calibration has ended and the code is held
   * - cal_fail
     - output
     - core
     - the verify of the guarded code failed, and code 63 is held
   * - cal_top
     - output
     - core
     - code 63 is held without a verify, because no code passed or the guarded code would pass 63
   * - code[5:0]
     - output
     - core
     - the held code, for test

cal_fail and cal_top are valid with cal_done, and never both high.

4. Operating conditions
-----------------------

The IP is specified over the conditions below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Core rail vdd (V)
     - 1.08
     - 1.2
     - 1.32
   * - Drive rail vdrive (V)
     - 3.0
     - 3.3
     - 3.6
   * - Temperature (C)
     - -20
     - 27
     - 85
   * - Clock (MHz)
     -
     - 10
     -
   * - iref (uA)
     - 9.8
     - 10
     - 10.2
   * - vref above vss (mV)
     - 97
     - 100
     - 103

The calibration threshold is vref / I_F, and I_F is mirrored from iref, so
the tolerances of vref and iref add on the threshold, to within 5% of
3.4 ohm. A higher threshold holds a lower code and a lower one a higher
code, and the drift row, calibrated with vref 3% high at -20 C and held to
85 C, covers the upper side of vref's tolerance. iref's own 2% was not
simulated apart.

The four corners of verification are tt (1.2 V, 3.3 V, 27 C), ss_cold (ss
MOS, wcs HBT, resistors and capacitors, 1.08 V, 3.0 V, -20 C), ss_hot (the
same at 85 C) and ff_hot (ff MOS, bcs HBT, resistors and capacitors,
1.32 V, 3.6 V, 85 C).

5. Electrical characteristics
-----------------------------

Every figure of this section comes from the sign-off run named in the
tables, on the drawn core simulated from its extraction (Magic's extraction
with parallel fingers merged and every capacitor kept) and with the loop
inductance computed from the drawn shunt. The comparator, bias, the level
shifters outside the drawn blocks, the kit's buffer cells and the passive
network are schematic, so signoff labels the rows "on the schematic". Each
bench calibrates in its own run at its own corner, with the logic in
d_cosim, before it measures. Rows whose name begins with model are the
Verilog-A model's fitted figures, and model agreement compares the model
with the extracted transistors. The rows of the calibration logic's flow
(flow and gate bench) are judged once, at no analog corner.

.. include:: datasheet_figures.rst

The insertion loss, isolation and return loss rows are the worst over 125 to
155 GHz of both states. Power is taken over the last 200 ns of the
calibration transient, after cal_done, and follows the held code, which the
table of supply power against the held code gives for every tt sample. The
eight samples of that table do not bound the spread. The held code follows
the replica's own mismatch and the comparator's offset, so a typical part
can hold any code up to 63, and its power rises with the code. The function
rows drive a 140 GHz burst into the unselected throw of the whole IP in a
0.18 ps transient after calibration. Because ngspice's VBIC transient reads
a saturated shunt's Ron high, .sp isolation of the same held state and
sample stands beside it (function sp rows). The isolation stretch row
(26 dB) is printed only.

The plot below shows both states at tt and at ss_hot after calibration, from
the Touchstone files of the sparam bench of the same run.

.. image:: sparam_corners.png

6. Calibration
--------------

After rst_n is released, two cycles synchronise the reset and four let the
bias, replica and comparator settle with the replica DACs at code 32. The
search then tries one bit a step from the MSB, seven cycles a step, with the
comparator parked in the fail state in the first cycle and captured at the
end of the fifth. After six steps the last failing code F is known, and the
seventh step verifies F + 4. A passing verify holds F + 4, and a failing one
asserts cal_fail and holds code 63, the largest base current. Where F + 4
would pass code 63, or no code passed, the seventh step applies code 63 with
no verify, and cal_top is asserted. cal_done rises 59 cycles after the
release. The held code is applied to the selected side's DAC four cycles
before cal_done with its bits steered to the dump, and cal_done steers them
to the base.

The guard keeps the verify out of the band in which the continuous-time
comparator can't decide at the capture. Its block bench needs at most
0.215 mV of margin for a pass at the capture (ss_hot) and none for a fail,
and its input noise is at most 46.9 uV rms (ff_hot, an estimate from .noise
over 10 kHz to 1 GHz, because ngspice's devices are silent in transient). A
pass is sure above 0.356 mV, 2.4 steps of the smallest 0.15 mV a code, and F
can lie a full step below the threshold, so the guard is four codes. The
held code then lies three codes above the lowest passing one where every
decision is right, and the decision-error rows count a decision as wrong
only outside that 0.36 mV band. The plot below shows the margin at the
comparator and the answer at each capture, with the band, and the trial
code of the cal bench at tt, from the run of section 5.

.. image:: calibration.png

7. Switching
------------

sel moves the enables of both DACs through gates only. A unit of the DAC
draws current only while its side is enabled and its bit is set in the held
code, through a cascode gate switch of its own bit, and every unit in use is
steered to the base after cal_done. The side that turns off has its cascodes
shut and its base emptied by the pull-down, and the side that turns on
opens the cascodes of the bits in use. The newly on base current settles
within 2% of its final value, and the newly off one under 1% of the on
current, within 50 ns (state bench rows above). The plot below shows both
feed currents of the state bench at tt around the first turn-on after
cal_done and the two sel edges, from the same run.

.. image:: base_currents.png

8. Shunt model
--------------

8.1 Equations
~~~~~~~~~~~~~

va/dicke_shunt.va models one side of the shunt pair between its emitter
(e), collector (c) and base (b). It is compiled by OpenVAF and loaded by
ngspice as an OSDI device. The on path is a conductance from emitter to
collector,

.. code-block:: text

   Ron(Ib, T) = R_floor (1 + tc_floor dT) + R_knee (1 + tc_knee dT) (Ib / 1 mA)^(-p)

with dT the temperature less the reference temperature. It is zero with the
base empty. The off capacitance lies behind its series resistance from
emitter to collector in both states, as the off device's series path
(re + rci + rcx) does,

.. code-block:: text

   Coff(T) = Coff (1 + tc_coff dT),   Roff(T) = Roff (1 + tc_roff dT)

and the base draws the DC current that sets the state through a junction to
the collector, Ib = Is(T) (exp(Vbc / (n Vt)) - 1).

8.2 Characterisation and fit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench (benches/model.py) runs at every corner and fits the model
in its own run. It takes both sides' npn13G2 from the extracted shunt_pair,
feeds each base through the IP's 300 pH feed inductor from a current source,
and runs .op and .sp at 140 GHz at zero and eight base currents from 0.2 to
3.2 mA, at -20, 27 and 85 C. The off admittance gives Coff and Roff, and Ron
is the inverse of the on admittance's conductance less the off path's. One
exponent p and a floor and knee for each temperature are fitted by least
squares on relative error, and each temperature coefficient is the
least-squares slope through the value at the corner's temperature. The bench
then puts the extracted transistors and the model, each with the extracted
wiring capacitance of shunt_pair, into the IP's passive network
(spice/rf_path.spice, with the loop inductance of the drawn shunt and the
feed inductors). At 0.8, 1.6 and 2.52 mA, with either side on, it compares
the insertion loss at 140 GHz. model agreement is the largest difference,
against the specification's 0.5 dB, and the fitted parameters are in the
last table of section 5. The plot below shows Ron against base current at
the three temperatures at tt, the transistors as markers and the model as
lines.

.. image:: ron_model.png

The fitted Roff lies above the 2.5 ohm of the architecture's off-state
budget. Its loss is part of every measured insertion loss, which meets its
row at every corner.

8.3 Records made with the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

doc/drift_model.rst holds loss and isolation from -20 to 85 C at the code
held by a part calibrated at either end of the range, with the shunts
replaced by the model and the rest of the IP as transistors (`make
drift-record`, outside CI). At tt the part calibrated at -20 C keeps at
least 21.32 dB of isolation and at most 2.52 dB of loss over the range. The
model reads the loss 0.10 to 0.24 dB high against the transistors at the
ends, and it does not follow the transistors' rise of loss with temperature.

9. Drawn core
-------------

The core is drawn by one KLayout script a block (layout/), placing the
kit's PCells, and `make layout` builds its GDS. Each drawn block has its own
configuration with DRC, LVS and one row, and section 5 gives its area and
verdict. The blocks are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - shunt_pair
     - three npn13G2 of Nx 10 a side, emitter plates and via arrays up to TopMetal2, each collector rail tied to ground along its length
   * - base_dac
     - 63 units of five 0.8 um fingers in a common-centroid row with dummies, a cascode gate switch for each bit, eight level shifters inside
   * - replica
     - forced and twin replicas of six npn13G2 of Nx 1 each, their 1/5 DACs one finger a unit, the forced emitters sensed at the devices and the divider returned on its own line to vss

Extraction gives capacitance only, so the loop inductance of each shunt
(emitter stack and collector ground) is computed from the built GDS by
partial inductance with the kit's layer thicknesses (scripts/shunt_loop.py)
and added to the passive network. It is 2.06 pH a side. The resistance of
the replica's force, sense and ground paths is extracted from the built GDS
by scripts/replica_wiring.py and simulated on split nets of the extracted
replica, and doc/current_density.rst tables every drawn path over 0.4 mA
against the current-density limits. The pictures below are of the built
GDS.

.. image:: layout_shunt_pair.png

.. image:: layout_base_dac.png

.. image:: layout_replica.png

10. Calibration logic
---------------------

rtl/sar_cal.sv goes through the kit's stock OpenROAD flow by flow/flow.py
(ORFS, platform ihp-sg13g2) with a 10 MHz clock, 20 ns input and output
budgets for the buffers and level shifters of the level that uses it, a
10 ns bound on the asynchronous comparator input, and the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate. The flow
rows of section 5 give the worse slack of both corners and the violations
of the flow's own reports (routing DRC, antenna nets and the flow's KLayout
DRC deck). The deck's density rules are left to the fill of the level that
places the block, as in signoff's own block DRC, so their markers are
counted apart and gate nothing (doc/failures/flow_density.rst). The
self-checking testbench also runs on the routed netlist with the kit's cell
models (gate bench row).

11. Verification status
-----------------------

Every row of the specification, every drawn block and every planted fault
is built, and no row waits on the simulator. Two project rows over the tt
mismatch samples were missed in the run of section 5 and stand on
signoff/pending: supply_power_calibrated (6.06 mW at sample 8, whose replica
first passes at code 38, against 6 mW) and calibration_code_typical (7 codes
at sample 7, whose comparator offset the static sweep leaves out, against
6). doc/failures/held_code_spread.rst gives their cause and attempts. The
planted faults below are each applied to a
copy of the project by the configuration named, and each must fail its
check.

.. list-table::
   :header-rows: 1
   :widths: 24 18 38 20

   * - Fault
     - Configuration
     - Slip
     - Caught by
   * - shunt_collector_open
     - shunt_pair
     - one device's collector left off the ground piece in the layout
     - LVS
   * - bias_vbp_mirror
     - base_dac
     - the vbp mirror sink short of fingers
     - dac full scale row
   * - shunt_two_devices
     - dicke_switch
     - two npn13G2 a side in place of three, in layout and schematic
     - model ron full scale row
   * - verify_no_pass_flagged
     - dicke_switch
     - the verify flags a search in which no code passed
     - logic bench row
   * - replica_tap_on_force_path
     - dicke_switch
     - the replica's sense tap moved back onto the force column in the layout
     - replica wiring error row

The function rows carry ngspice's VBIC transient defect in a saturated
npn13G2 (tests/cases/vbic_saturated_transient.sp holds it at its smallest),
so their .sp stand-in rows are judged beside them at every corner and over
the mismatch samples. The records below are too long for CI and were made
outside it.

.. list-table::
   :header-rows: 1

   * - Record
     - Contents
   * - doc/crossings.rst
     - every block's shortest bench at the four crossings of the ranges outside the corners
   * - doc/slow_mismatch.rst
     - calibration and S-parameters with eight mismatch samples at ss_cold and ss_hot
   * - doc/drift_model.rst
     - loss and isolation from -20 to 85 C at held codes, with the model's shunts

The following are known and not changed in this release. The isolation
stretch row (26 dB) is missed at every corner. The model does not follow the rise of loss with temperature (section
8.3). On the routed netlist a falling sel turns en_b on about 10 ps before
en_a is off (doc/failures/gate_level_enables.rst), which no bench judges.
